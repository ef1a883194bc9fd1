.subckt bias vdd vss ibias_tia ibias_buffer

* PMOS MIRROR
XP1 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ lvt keeps Vsg near 0.8 V at ss_cold for headroom at 1.62 V, l=4 keeps the current within about 1% from 1.62 to 1.98 V
XP2 gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matched to XP1

* NMOS PAIR, UNIT SIDE
XN1 mid_diode gate_n vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ unit device, 0.125 uA per square at 5 uA (0.03 on the K = 4 side) keeps the pair near weak inversion
XN1C gate_n gate_n mid_diode vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ self-cascode top, its lower threshold holds the unit's drain near 0.1 V

* NMOS PAIR, K = 4 SIDE
XN2A mid_wide gate_n res_top vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ one of four units, K = 4
XN2B mid_wide gate_n res_top vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ one of four units, K = 4
XN2C mid_wide gate_n res_top vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ one of four units, K = 4
XN2D mid_wide gate_n res_top vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ one of four units, K = 4
XN2E gate_p gate_n mid_wide vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ self-cascode tops, four units as on the unit side
XN2F gate_p gate_n mid_wide vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ self-cascode top
XN2G gate_p gate_n mid_wide vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ self-cascode top
XN2H gate_p gate_n mid_wide vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ self-cascode top
XR1 res_top vss vss sky130_fd_pr__res_high_po w=0.35 l=9 $ about 9.7 kOhm takes the pair's 50 mV difference to 5 uA at tt

* OUTPUTS
XN3 mid_tia gate_n vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ copy of the unit, 5 uA
XN3C ibias_tia gate_n mid_tia vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ same self-cascode as the unit, so the copy holds wherever the opamp's ibias diode sits (0.4 to 0.95 V over corners)
XN4 mid_buffer gate_n vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ copy of the unit, 5 uA
XN4C ibias_buffer gate_n mid_buffer vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as XN3C

* START-UP
* The injector charges gate_n while start is low. Once the mirror conducts, XS2 outweighs the
* pull-down chain by at least two to one at every corner and lifts start to within 0.1 V of vdd.
XS1 gate_n start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard threshold near 1 V, so it is fully off with start 0.1 V under vdd
XS2 start gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ one mirror unit, 3.7 uA at ss_cold
XS3A start vdd pull_a vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four in series sink 0.5 to 1.7 uA over corners, w=0.42 at l=20 has a negative pclm at ss
XS3B pull_a vdd pull_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3C pull_b vdd pull_c vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3D pull_c vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bias
