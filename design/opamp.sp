.subckt opamp vdd vss inp inn out ibias

* CURRENT SOURCES
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of 5 uA at W/L 10, so the sources saturate near 0.12 V
XMT tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=1 nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.6 $ 14 units, 70 uA tail for gm1 above 600 uS
XM7 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ 20 units, 100 uA second stage

* INPUT PAIR
* The well is on vdd. Its body effect raises the threshold by about 0.2 V, which keeps the pair
* saturated with the inputs at 0.15 V at ff_hot and still leaves 0.45 V on the tail at ss_cold.
XM1 x1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=512 l=0.5 nf=16 ad=74.24 as=83.52 pd=516.6 ps=581.2 $ 256 um^2 for 0.68 mV sigma, W/L 1024 for weak inversion
XM2 x2 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=512 l=0.5 nf=16 ad=74.24 as=83.52 pd=516.6 ps=581.2 $ matched to XM1, 16 equal fingers for ABBA

* MIRROR LOAD
XM3 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=7.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 $ 600 um^2 offsets gm3/gm1 of 0.6 in flicker noise, W/L 10.7 keeps Vgs near 0.58 V
XM4 x2 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=7.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 $ matched to XM3

* SECOND STAGE
XM6 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ W/L 80 sinks 130 uA at 0.15 V with a gate near the mirror's, 20 um^2 of gate

* COMPENSATION
XRZ x2 z vss sky130_fd_pr__res_high_po w=0.35 l=1 $ 1.96 kOhm, above 1/gm6 (0.6 kOhm), puts the zero in the left half plane
XCC z out sky130_fd_pr__cap_mim_m3_1 w=97 l=97 $ 18.8 pF, GBW near 5 MHz with gm1 of 640 uS

.ends opamp
