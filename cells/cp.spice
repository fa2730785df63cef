* cascoded charge pump with a 6-bit current DAC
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

* cascode bias floor, 5 uA
xbsink vcp ib_cp sbias vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10 ad=5.80 as=5.80 pd=45.80 ps=45.80  $ 10 DAC units as fingers of one device
xswbias sbias vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ dummy of the bit switches

* cascode gate bias
* The bias branch carries the 5 uA floor plus a copy of the DAC current, so the mirrors keep about
* 0.2 V across them at every code and the up cascode still saturates at 1.30 V out.
xpcb vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ sizes the drop across the pmos mirrors
xpcbcopy vcn vcp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copies the vcp branch current into the nmos bias diode
xncb vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sizes the drop across the nmos mirrors

* pmos reference, takes the DAC current
xpsref psref vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always-on replica of the up switch
xpmref pcref vbp psref vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ moderate inversion leaves headroom at 1.30 V out
xpcref vbp vcp pcref vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ wide, stays saturated at 1.30 V out

* pmos copy into the nmos reference
xpscopy pscopy vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always-on replica of the up switch
xpmcopy pccopy vbp pscopy vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ moderate inversion leaves headroom at 1.30 V out
xpccopy vbn vcp pccopy vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ wide, stays saturated at 1.30 V out

* nmos reference
xncref vbn vcn ncref vss sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ short, little charge on its source node
xnmref ncref vbn nsref vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ strong inversion, the down side has room
xnsref nsref vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ always-on replica of the down switch

* DAC current into the cascode bias
xnctrk vcp vcn nctrk vss sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ short, little charge on its source node
xnmtrk nctrk vbn nstrk vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ strong inversion, the down side has room
xnstrk nstrk vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ always-on replica of the down switch

* up branch
xpsup psup upsw_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ source switch, small for little channel charge
xpmup pcup vbp psup vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ moderate inversion leaves headroom at 1.30 V out
xpcup out cgup pcup vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ wide, stays saturated at 1.30 V out

* down branch
xncdn out cgdn ncdn vss sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ short, little charge on its source node
xnmdn ncdn vbn nsdn vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ strong inversion, the down side has room
xnsdn nsdn dnsw vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ source switch, small for little channel charge

* switch timing
* Each source switch closes before its cascode opens and opens after the cascode has parked. The
* charge between switch and cascode then stays put while the branch is idle, instead of draining
* into out as a long tail, and the nodes come back at their on-state voltages.
xupenp1 upn up vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ gates up with en
xupenp2 upn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ gates up with en
xupenn1 upn up upen_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ gates up with en
xupenn2 upen_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ gates up with en
xuponp upon upn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ request
xuponn upon upn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ request
xupd1p upd1 upon vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ non-overlap delay
xupd1n upd1 upon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ non-overlap delay
xupd2p upd upd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ non-overlap delay
xupd2n upd upd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ non-overlap delay
xupswp1 upsw_mid upon vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ up switch window; series pfets doubled
xupswp2 upsw_n upd upsw_mid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ up switch window; series pfets doubled
xupswn1 upsw_n upon vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ up switch window; series pfets doubled
xupswn2 upsw_n upd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ up switch window; series pfets doubled
xupcasp1 upcas_n upon vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ cascode window
xupcasp2 upcas_n upd vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ cascode window
xupcasn1 upcas_n upon upcas_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ cascode window
xupcasn2 upcas_mid upd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ cascode window
xupcasbp upcas upcas_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ drives the cascode gate switches
xupcasbn upcas upcas_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the cascode gate switches

xdnenp1 dnn dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ gates dn with en
xdnenp2 dnn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ gates dn with en
xdnenn1 dnn dn dnen_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ gates dn with en
xdnenn2 dnen_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ gates dn with en
xdnonp dnon dnn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ request
xdnonn dnon dnn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ request
xdnd1p dnd1 dnon vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ non-overlap delay
xdnd1n dnd1 dnon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ non-overlap delay
xdnd2p dnd dnd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ non-overlap delay
xdnd2n dnd dnd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ non-overlap delay
xdnswp1 dnsw_mid dnon vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ down switch window; series pfets doubled
xdnswp2 dnsw_n dnd dnsw_mid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ down switch window; series pfets doubled
xdnswn1 dnsw_n dnon vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ down switch window; series pfets doubled
xdnswn2 dnsw_n dnd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ down switch window; series pfets doubled
xdnswbp dnsw dnsw_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ drives the down switch gate
xdnswbn dnsw dnsw_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the down switch gate
xdncasp1 dncas_n dnon vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ cascode window
xdncasp2 dncas_n dnd vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ cascode window
xdncasn1 dncas_n dnon dncas_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ cascode window
xdncasn2 dncas_mid dnd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ cascode window
xdncasbp dncas dncas_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ drives the cascode gate switches
xdncasbn dncas dncas_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the cascode gate switches

* cascode gate switches
xgupoff cgup upcas vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ parks the up cascode off
xgupon cgup upcas vcp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ passes vcp, far below vdd - vt
xgdnoff cgdn dncas_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks the down cascode off
xgdnonn cgdn dncas vcn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt: vcn leaves little gate drive at ss, -40 C
xgdnonp cgdn dncas_n vcn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt at its minimum length, same reason

* bias decoupling
xdvbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.25 pF holds the mirror gates against switching kicks
xdvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ as xdvbp
xdvcp vdd vcp sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF absorbs the up cascode gate charge
xdvcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ as xdvcp, for the down cascode

* wire load estimates
cwout out vss 20f
cwvbp vbp vss 30f
cwvbn vbn vss 20f
cwupsw upsw_n vss 3f
cwdnsw dnsw vss 3f
cwcgup cgup vss 2f
cwcgdn cgdn vss 2f
.ends
