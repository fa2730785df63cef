# Crossings

The CI corners pull process, temperature, supply and the passives the same way (ss_hot is slow devices, hot, low supply and high R and C, and ff_cold the opposite). The specification's ranges also allow the other pairings, so we ran each block's own bench once at four crossings, outside CI:

| Crossing | Process | Temperature | VDD | R and C |
|---|---|---|---|---|
| ss_cold | ss | -40 C | 1.71 V | high |
| ff_hot_low | ff | 125 C | 1.71 V | low |
| ss_passives_low | ss | 125 C | 1.71 V | low |
| ff_passives_high | ff | -40 C | 1.89 V | high |

The corners are defined in `signoff/dev_cross.toml`, which includes `signoff/furrow.toml` and adds only these four corners (git ignores it). Every run was `signoff sim signoff/dev_cross.toml BENCH --corner CROSSING -j 1 --samples 0`, one bench at one corner, on the schematic netlists with their estimated wire loads. No mismatch samples were run. The bias bench also runs its own `at` rows (both ends of temperature and supply) at each corner.

In an `at` row, ss_cold is the ss_hot corner at -40 C, and ff_hot_low is the ff_cold corner at 125 C and 1.71 V. The two passives crossings cannot be reached by `at`, because R and C come only with the corner.

## Results

Figures are from the schematic. CPU is the deck's own `cpu_s` for the main run, in seconds.

| Bench | Row | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bias | bias_start (at most 2.0 us) | 1.61 | 1.10 | 1.17 | 1.30 |
| bias | bias_start_crossings (at most 2.0 us) | 1.19 to 1.61 | 1.07 to 1.30 | 1.08 to 1.41 | 1.03 to 1.45 |
| bias | pump_reference_tracking (16.3 to 17.0 mV/V) | 16.57 | 16.72 | 16.54 | 16.70 |
| bias | regulator_reference (8 to 13 uA) | 6.96, missed | 15.70, missed | 16.21, missed | 6.88, missed |
| bias | regulator_reference_crossings (6 to 17 uA) | 6.96 to 10.60 | 10.23 to 16.09 | 10.59 to 16.69 | 6.76 to 10.28 |
| bias | ladder vlo, vmid, vhi fractions | 0.5196, 0.5998, 0.6801 | 0.5206, 0.6002, 0.6798 | 0.5206, 0.6002, 0.6798 | 0.5196, 0.5998, 0.6801 |
| bias | bias_supply (at most 1 mA) | 0.555 | 0.703 | 0.707 | 0.609 |
| bias | CPU | 1.7 | 2.5 | 2.7 | 2.0 |
| lpf | lpf_preset (at most 2.0 us) | 1.53 | 0.89 | 0.97 | 1.30 |
| lpf | CPU | 7.3 | 5.3 | 4.2 | 5.5 |
| pfd | pfd_reset_pulse (0.4 to 1.2 ns) | 0.88 | 0.71 | 0.99 | 0.52 |
| pfd | pfd_polarity_up, pfd_polarity_dn | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| pfd | pfd_dead_zone (at least 0.75) | 0.64, missed | 0.87 | 0.86 | 0.92 |
| pfd | pfd_dead_zone_gain_high (at most 1.25) | 1.33, missed | 1.15 | 1.14 | 1.16 |
| pfd | cp_static_offset (at most 50 ps) | 25.6 | 19.0 | 42.2 | 12.9 |
| pfd | CPU | 110.6 | 109.3 | 101.0 | 112.4 |
| cp | cp_mismatch (at most 5%) | 0.41 | 0.31 | 0.36 | 0.23 |
| cp | cp_leakage (at most 1 nA) | 0.0004 | 0.062 | 0.062 | 0.0002 |
| cp | CPU | 2.9 | 4.1 | 3.1 | 6.7 |
| vco | range_low (at most 398 MHz) | 87.3 | 274.4 | 164.9 | 262.0 |
| vco | range_high (at least 800 MHz) | 1084 | 1327 | 978.6 | 1893 |
| vco | band_overlap (at least 10%) | 85.0 | 81.3 | 84.2 | 73.7 |
| vco | CPU | 126.0 | 99.7 | 93.4 | 114.9 |
| reg | reg_pm (at least 60 deg) | 67.5 | no figure | no figure | 85.4 |
| reg | reg_ugf (at least 20 MHz) | 21.8 | no figure | no figure | 21.5 |
| reg | reg_psr, stretch (at least 20 dB) | 30.2 | no figure | no figure | 30.0 |
| reg | reg_window_low, reg_window_high (0.80 to 1.30 V inside) | 0.60 to 1.45 | no figure | no figure | 0.60 to 1.45 |
| reg | CPU | 210.6 | void | void | 181.3 |
| clkbuf | clkbuf_duty_low, clkbuf_duty_high (45 to 55%) | 50.6 to 51.5 | 52.3 to 53.7 | 52.3 to 54.0 | 50.3 to 51.3 |
| clkbuf | clkbuf_edge (at most 200 ps) | 195 | 160 | 182 | 134 |
| clkbuf | CPU | 119.8 | 100.6 | 115.2 | 157.4 |
| prescaler | prescaler_top (1 at 1.2 GHz), highest input that passed | 1, 2.8 GHz | 1, 4.0 GHz | 1, 3.6 GHz | 1, 4.0 GHz |
| prescaler | CPU | 13.6 | 16.4 | 13.8 | 17.7 |
| divider | divider_counts (0) | 0 | 0 | 0 | 0 |
| divider | divider_checked, divider_sweep_ratios | 60, 12 | 60, 12 | 60, 12 | 60, 12 |
| divider | divider_sweep_rate (at least 959 MHz) | 960.0 | 960.0 | 960.0 | 960.0 |
| divider | CPU | 475.9 | 387.6 | 437.5 | 480.7 |

Every block runs at every crossing, and the vco bench runs the regulated ring at all four. The cases that miss a row or give no figure are described below. None of them was mended, so each stays open on the pending list.

## Phase detector and pump at ss_cold

At ss, -40 C and 1.71 V the pump's charge for a 20 ps lead is 1.33 times the ideal, and for a 20 ps lag 0.64 times, at codes 16 and 20 (1.19 and 0.74 at code 10). The mean of the two sides is close to 1, so the loop's gain is right on average, but the charge against phase error has a kink at zero. At the other crossings both sides stay within 0.86 to 1.16.

The waveforms of the aligned cycle show why. When both branches turn on, the cascode gates and the mirror nodes take longer than the 0.88 ns reset pulse to settle at this corner, and the net current at the end of the overlap is still about -2.5 uA, over a third of the 6.8 uA pump. The switching kicks are a few times larger than the 0.14 fC that a 20 ps lead is worth, so which branch starts first changes the result.

Two changes were tried on copies of the ss_cold deck at code 16, and neither was kept:

| Change | Lead gain | Lag gain | Reset pulse |
|---|---|---|---|
| none | 1.30 | 0.62 | 0.88 ns |
| down cascode gate switches three times wider | 1.44 | 0.26 | 0.88 ns |
| reset delay inverters at L = 0.8 um | 1.19 | 0.75 | 1.19 ns |

A longer reset helps but does not close the row, and it would take the reset pulse at ss_hot past its 1.2 ns limit. A real mend is in the pump's switching, which feeds every loop figure, so the case is listed.

## Regulator bench at ff_hot_low and ss_passives_low

Both runs were voided by the bench, not by the regulator. At ff_hot_low the running-ring measurement of band 7 at VLO read its threshold as 0 V and found no edges, so the bench printed that the ring does not run. The vco bench at the same corner runs band 7 at VLO at 429 MHz. At ss_passives_low a `find ... at=` measure placed at the first edge fell just outside the record and failed, which voids every figure of the run. Both come from one fault of `benches/reg.sp`. The threshold for the ring's edges is computed from v(vdd) in whatever plot is current, and before the first run of each band end that is the .ac plot of the case before, where VDD's small-signal value is 0. The threshold is then 0 V, which works only where the ring's output undershoots ground. The signoff figures for these two crossings therefore stay open.

To see whether the regulator itself holds there, we ran copies of the two generated decks once by hand with the threshold computed from the 1.71 V supply instead, and read them with `model/reg_post.py`. These are trial figures outside signoff:

| Row | ff_hot_low | ss_passives_low |
|---|---|---|
| reg_pm (at least 60 deg), worst case the stopped ring | 71.2 | 70.5 |
| reg_ugf (at least 20 MHz) | 35.2 | 38.1 |
| reg_psr, stretch (at least 20 dB) | 34.9 | 35.4 |
| reg_window (0.80 to 1.30 V inside) | 0.66 to 1.45 | 0.60 to 1.45 |
| CPU | 228.3 | 241.1 |

## Regulator reference current

The bias cell's ib_reg follows mobility and the resistor together. At the CI corners they cancel, and at the crossings they add, so ib_reg is 6.9 to 7.0 uA cold with high R and 15.7 to 16.2 uA hot with low R. That misses the 8 to 13 uA of regulator_reference but stays inside the 6 to 17 uA of regulator_reference_crossings. The regulator holds its margin and unity gain where it was measured at the low end (ss_cold and ff_passives_high, 21.5 to 21.8 MHz against 20 MHz). At the high end the trial runs above give 35 to 38 MHz and at least 70 degrees.
