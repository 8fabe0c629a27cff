.subckt vco vdd vss vctrl band4 band3 band2 band1 band0 tankp tankn ib

* TAIL
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
XCT ib vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ holds the mirror gate against tank ripple on top
XMPT top ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48 m=60  $ 60:1, 3 mA from 50 uA, wide to stay saturated at 1.71 V

* CROSS-COUPLED PAIR
XMP1 tankp tankn top top sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=60 ad=87 as=87 pd=634.8 ps=634.8  $ lvt and own well for headroom under the tail
XMP2 tankn tankp top top sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=60 ad=87 as=87 pd=634.8 ps=634.8
XMN1 tankp tankn vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
XMN2 tankn tankp vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8

* VARACTOR BIAS
* The two varactor halves take their gate bias from 0.6 vdd and from vdd. Their C(V) slopes then
* overlap, which keeps Kvco within about 15 % of its mean across 0.45 to 1.25 V.
XRD1 vdd vlow vss sky130_fd_pr__res_high_po w=0.35 l=10  $ 25 kOhm in all, stiff enough to need no decoupling
XRD2 vlow vss vss sky130_fd_pr__res_high_po w=0.35 l=15

* VARACTORS
* Inversion-mode nfet, gate to the tank through a MIM, source and drain on vctrl. The gate
* resistors are only a few kOhm so the bias settles within nanoseconds after a band change.
XCLP tankp gatelp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCLN tankn gateln sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRLP vlow gatelp vss sky130_fd_pr__res_high_po w=0.35 l=4
XRLN vlow gateln vss sky130_fd_pr__res_high_po w=0.35 l=4
XMVLP vctrl gatelp vctrl vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 nf=2 ad=3.625 as=3.625 pd=26.16 ps=26.16 m=3
XMVLN vctrl gateln vctrl vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 nf=2 ad=3.625 as=3.625 pd=26.16 ps=26.16 m=3
XCHP tankp gatehp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCHN tankn gatehn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRHP vdd gatehp vss sky130_fd_pr__res_high_po w=0.35 l=4
XRHN vdd gatehn vss sky130_fd_pr__res_high_po w=0.35 l=4
XMVHP vctrl gatehp vctrl vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 nf=2 ad=3.625 as=3.625 pd=26.16 ps=26.16 m=3
XMVHN vctrl gatehn vctrl vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 nf=2 ad=3.625 as=3.625 pd=26.16 ps=26.16 m=3

* FIXED CAP
XCF tankp tankn sky130_fd_pr__cap_mim_m3_1 w=22.8 l=22.8

* BAND BANK
XB4 tankp tankn band4 vdd vss vco_bandcell units=16
XB3 tankp tankn band3 vdd vss vco_bandcell units=8
XB2 tankp tankn band2 vdd vss vco_bandcell units=4
XB1 tankp tankn band1 vdd vss vco_bandcell units=2
XB0 tankp tankn band0 vdd vss vco_bandcell units=1

.ends

.subckt vco_bandcell tankp tankn bit vdd vss units=1

* SWITCHED CAPS
XCP tankp xp sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m={units}
XCN tankn xn sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m={units}
XMS xp bit xn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 m={units}  $ Q about 45 per unit when on

* SWITCH NODE BIAS
* Off, the switch nodes go to vdd through 30 kOhm a unit, which keeps the junctions reverse
* biased. Lower resistance costs tank Q, higher slows the frequency settling after a band change.
XMD xp bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units}
XMU pullup bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m={units}
XRP xp pullup vss sky130_fd_pr__res_high_po w=0.35 l=30 m={units}
XRN xn pullup vss sky130_fd_pr__res_high_po w=0.35 l=30 m={units}

.ends
