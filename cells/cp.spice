* cascoded current-steering charge pump with a 6-bit current DAC
.subckt cp vdd vss up dn en ib_cp c0 c1 c2 c3 c4 c5 out

* reference diode, ten DAC units
xref ib_cp ib_cp sref vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10 ad=5.80 as=5.80 pd=45.80 ps=45.80  $ 10 DAC units as fingers of one device
xswref sref vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ dummy of the bit switches, same width per unit

* DAC bit 0, 1 unit
xbit0 vbp ib_cp sbit0 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DAC unit, long L for matching at 0.5 uA
xswbit0 sbit0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch width scales with the bit, so every unit sees the same drop

* DAC bit 1, 2 units
xbit1 vbp ib_cp sbit1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ 2 DAC units as fingers of one device
xswbit1 sbit1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch width scales with the bit, so every unit sees the same drop

* DAC bit 2, 4 units
xbit2 vbp ib_cp sbit2 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ 4 DAC units as fingers of one device
xswbit2 sbit2 c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch width scales with the bit, so every unit sees the same drop

* DAC bit 3, 8 units
xbit3 vbp ib_cp sbit3 vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  $ 8 DAC units as fingers of one device
xswbit3 sbit3 c3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch width scales with the bit, so every unit sees the same drop

* DAC bit 4, 16 units
xbit4 vbp ib_cp sbit4 vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28  $ 16 DAC units as fingers of one device
xswbit4 sbit4 c4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ switch width scales with the bit, so every unit sees the same drop

* DAC bit 5, 32 units
xbit5 vbp ib_cp sbit5 vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56  $ 32 DAC units as fingers of one device
xswbit5 sbit5 c5 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ switch width scales with the bit, so every unit sees the same drop

* cascode bias floor, 20 uA
xbsink vcp ib_cp sbias vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=40 ad=23.20 as=23.20 pd=183.20 ps=183.20  $ 40 DAC units as fingers of one device
xswbias sbias vdd vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.80 as=5.80 pd=40.58 ps=40.58  $ dummy of the bit switches

* cascode gate bias
* The bias branch carries the floor plus a copy of the DAC current, so the mirrors keep about
* 0.2 V across them at every code and the up cascode still saturates at 1.30 V out.
* Both branches run at four times that current with every device four times wider, because the
* cascode gate switches draw 4 to 6 uA on average from vcp and vcn at 50 MHz. At one times, vcn
* sagged by 100 mV over about 30 cycles at ss, -40 C.
xpcb vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32  $ sizes the drop across the pmos mirrors
xpcbcopy vcn vcp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32  $ copies the vcp branch current into the nmos bias diode
xncb vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ sizes the drop across the nmos mirrors

* pmos reference, takes the DAC current
xpsref psref vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always-on replica of the up switch
xpmref pcref vbp psref vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  $ W/L of 32 keeps the headroom at 1.30 V out; L = 2 for matching
xpcref vbp vcp pcref vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ wide, stays saturated at 1.30 V out

* pmos copy into the nmos reference
xpscopy pscopy vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always-on replica of the up switch
xpmcopy pccopy vbp pscopy vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  $ W/L of 32 keeps the headroom at 1.30 V out; L = 2 for matching
xpccopy vbn vcp pccopy vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ wide, stays saturated at 1.30 V out

* nmos reference
xncref vbn vcn ncref vss sky130_fd_pr__nfet_01v8 w=6 l=0.7 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of xncdn
xnmref ncref vbn nsref vss sky130_fd_pr__nfet_01v8 w=6 l=5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ strong inversion and 30 um2 for matching, the down side has room
xnsref nsref vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ always-on replica of the down switch

* DAC current into the cascode bias, four times
xnctrk vcp vcn nctrk vss sky130_fd_pr__nfet_01v8 w=24 l=0.7 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32  $ four copies of xncdn
xnmtrk nctrk vbn nstrk vss sky130_fd_pr__nfet_01v8 w=12 l=2.5 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32  $ four times the W/L of xnmref; only the cascode bias depends on it
xnstrk nstrk vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ always-on replica of the down switch, four times wider

* up branch
* The mirror runs all the time and its current is steered by the gates of two matched cascodes, one
* into out and one into a rail. Its drain then sits at nearly the same voltage in either state. The
* step that is left at an edge comes mostly from the two cascodes' Vt mismatch and spreads the
* static offset over mismatch samples.
xpsup psup vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always on, matches xpsref
xpmup pcup vbp psup vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  $ W/L of 32 keeps the headroom at 1.30 V out; L = 2 for matching
xpcup out cgup pcup vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ wide, stays saturated at 1.30 V out
xpdup vss cgupd pcup vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ dump cascode, a copy of xpcup

* down branch
xncdn out cgdn ncdn vss sky130_fd_pr__nfet_01v8 w=6 l=0.7 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 4.2 um2, so its Vt matches the dump cascode's and ncdn barely moves at an edge
xnddn vdd cgdnd ncdn vss sky130_fd_pr__nfet_01v8 w=6 l=0.7 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ dump cascode, a copy of xncdn
xnmdn ncdn vbn nsdn vss sky130_fd_pr__nfet_01v8 w=6 l=5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ as xnmref
xnsdn nsdn vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ always on, matches xnsref

* steering logic
xupenp1 upn up vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ gates up with en
xupenp2 upn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ gates up with en
xupenn1 upn up upen_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ gates up with en
xupenn2 upen_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ gates up with en
xuponp upon upn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ request
xuponn upon upn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ request
xupcasp upcas_n upon vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ drives the cascode gate switches
xupcasn upcas_n upon vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the cascode gate switches
xupcasbp upcas upcas_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ drives the cascode gate switches
xupcasbn upcas upcas_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the cascode gate switches

xdnenp1 dnn dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ gates dn with en
xdnenp2 dnn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ gates dn with en
xdnenn1 dnn dn dnen_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ gates dn with en
xdnenn2 dnen_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ gates dn with en
xdnonp dnon dnn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ request
xdnonn dnon dnn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ request
xdncasp dncas_n dnon vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ drives the cascode gate switches
xdncasn dncas_n dnon vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the cascode gate switches
xdncasbp dncas dncas_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ drives the cascode gate switches
xdncasbn dncas dncas_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the cascode gate switches

* cascode gate switches
xgupoff cgup upcas vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ parks the up cascode off
xgupon cgup upcas vcp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes vcp; wide so the up cascode turns on as fast as the down one
xgdnoff cgdn dncas_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks the down cascode off
xgdnonn cgdn dncas vcn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt: vcn leaves little gate drive at ss, -40 C
xgdnonp cgdn dncas_n vcn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt at its minimum length, same reason
xgupdoff cgupd upcas_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xgupoff, for the dump cascode
xgupdon cgupd upcas_n vcp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as xgupon
xgdndoff cgdnd dncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xgdnoff, for the dump cascode
xgdndonn cgdnd dncas_n vcn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xgdnonn
xgdndonp cgdnd dncas vcn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xgdnonp

* bias decoupling
xdvbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.25 pF holds the mirror gates
xdvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ as xdvbp
* Every edge connects a cascode gate parked at a rail to vcp or vcn. With 0.8 pF on each the kick
* moved the cascode bias by about 25 mV and left 0.4 fC of net charge a cycle, so each has 7.2 pF.
xdvcp0 vdd vcp sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF unit, the largest MIM the kit draws
xdvcp1 vdd vcp sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xdvcp2 vdd vcp sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xdvcp3 vdd vcp sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xdvcn0 vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xdvcn1 vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xdvcn2 vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xdvcn3 vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit

* wire load estimates
cwout out vss 20f
cwvbp vbp vss 30f
cwvbn vbn vss 20f
cwcgup cgup vss 2f
cwcgdn cgdn vss 2f
cwcgupd cgupd vss 2f
cwcgdnd cgdnd vss 2f
.ends
