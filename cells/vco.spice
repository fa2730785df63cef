* regulated ring oscillator with band bank
.subckt vco vdd vss vctrl vlo vmid vhi f0 f1 en b0 b1 b2 b3 ib_reg vreg vfb out

* bias mirror
xmb ib_reg ib_reg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 10 uA diode, L = 1 for mirror accuracy
xmt tail ib_reg vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74 $ 4 units, 40 uA tail

* first stage
xm1 nd vfb tail vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ near weak inversion for low Vgs at vctrl = 0.8 V
xm2 ng vsel tail vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ matched to xm1
xm3 nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 $ LVT and wide: xm4 stays saturated with ng near VDD at light load
xm4 ng nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 $ matched to xm3

* pass device and compensation
xm6 vreg ng vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40 ad=29 as=30.45 pd=11.6 ps=22.18 $ LVT and wide, still saturated at 0.4 V dropout (ss_hot, vctrl = 1.3 V)
xcc vreg cz sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF; unity gain at least 22 MHz at ss_hot over every load case (reg bench, schematic)
xrz cz ng vss sky130_fd_pr__res_high_po_0p69 l=5 $ 2.9 kOhm, well above 1/gm6; its zero near 50 MHz holds the margin at the lightest load (ss, -40 C)
* 10 pF decap, six units in two rows of three, bottom plates on vss
xcd1 vreg vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ 1.67 pF, under the 30 um unit limit
xcd2 vreg vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ as xcd1
xcd3 vreg vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ as xcd1
xcd4 vreg vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ as xcd1
xcd5 vreg vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ as xcd1
xcd6 vreg vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ as xcd1

* minimum load and stopped-ring sink
xmbl vreg ib_reg vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=15 ad=9.28 as=9.28 pd=8.64 ps=8.64 $ 30 units; 0.3 mA keeps gm6 up where the ring's DC point draws 0.1 mA (reg bench, tt, schematic)
xmi enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xms sink ib_reg vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=25 ad=15.08 as=15.08 pd=11.54 ps=11.54 $ 50 units, 0.5 mA
xmsw vreg enb sink vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16 $ small drop at 0.5 mA, gate swings the full VDD

* force select inverters
xf0n f0b f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xf0p f0b f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xf1n f1b f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xf1p f1b f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter

* force select tree
xt0 vdd vss vctrl low f0b f0 vco_tgate
xt1 vdd vss vlo low f0 f0b vco_tgate
xt2 vdd vss vmid high f0b f0 vco_tgate
xt3 vdd vss vhi high f0 f0b vco_tgate
xt4 vdd vss low vsel f1b f1 vco_tgate
xt5 vdd vss high vsel f1 f1b vco_tgate

* ring, stage 1 stops it while en is low
xn1 r1 out st vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=0.15 nf=6 ad=3.262 as=4.35 pd=1.74 ps=9.82 $ 1.5 times the other stages to offset the series enable device
xne st en vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=1.16 ps=16.74 $ full VDD gate drive, low series resistance
xp1 r1 out vreg vreg sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=8 ad=4.35 as=5.438 pd=2.32 ps=10.4 $ as the other stages
xpe r1 en vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds r1 at vreg when stopped, minimum load
xs2 vreg vss r1 r2 b0 b1 b2 b3 vco_stage
xs3 vreg vss r2 r3 b0 b1 b2 b3 vco_stage
xs4 vreg vss r3 r4 b0 b1 b2 b3 vco_stage
xs5 vreg vss r4 out b0 b1 b2 b3 vco_stage
xk1 vss r1 b0 b1 b2 b3 vco_bank

.ends vco

* inverting ring stage with its bank
.subckt vco_stage vreg vss a y b0 b1 b2 b3
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=4 ad=2.175 as=3.262 pd=1.16 ps=9.24 $ LVT at minimum L; band 0 reaches 854 MHz at ss_hot and VHI on the extracted vco (vco bench)
xp y a vreg vreg sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=8 ad=4.35 as=5.438 pd=2.32 ps=10.4 $ LVT minimum L, twice the nfet width
xk vss y b0 b1 b2 b3 vco_bank
.ends vco_stage

* binary-weighted capacitors switched to vss
.subckt vco_bank vss node b0 b1 b2 b3
xc0 node p0 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.96 $ unit, 28.9 fF; the bands span 3.1 to 1 at ff_cold, the MIM's low corner (vco bench, schematic)
xc1 node p1 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=8.1 $ 2 units
xc2 node p2 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=16.38 $ 4 units
xc3 node p3 sky130_fd_pr__cap_mim_m3_1 w=6.6 l=16.84 $ 8 units, two strips wide to stay under 30 um
xs0 p0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance times the unit capacitance well below a stage delay
xs1 p1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with its capacitor
xs2 p2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ scaled with its capacitor
xs3 p3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74 $ scaled with its capacitor
.ends vco_bank

* transmission gate for the force select
.subckt vco_tgate vdd vss a y s sb
xn a s y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
xp a sb y vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT conducts at 1.3 V where the nfet is off
.ends vco_tgate
