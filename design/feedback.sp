.subckt feedback iin tia_out range_low vdd vss

* HIGH RANGE RESISTOR
* The 1 MOhm is split into ten segments because the model lumps each segment's substrate
* capacitance at its two ends, and a single segment would act as a pi network.
XR1 iin r1 vss sky130_fd_pr__res_high_po w=0.35 l=99.54 $ 100 kOhm a segment, 1.000 MOhm in all at tt
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=99.54
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=99.54
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=99.54
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=99.54
XR6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=99.54
XR7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=99.54
XR8 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=99.54
XR9 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=99.54
XR10 r9 tia_out vss sky130_fd_pr__res_high_po w=0.35 l=99.54

* HIGH RANGE CAPACITOR
XCH iin tia_out sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34 $ 1.2 pF, keeps the high range above 80 kHz at ss_hot
CHB tia_out vss 120f $ wire load, bottom plate
CIW iin vss 40f $ wire load

* RANGE SWITCH
* The drain side, with the smaller diffusion, faces iin.
XMN iin range_low low_branch vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4
+ ad=4.35 as=6.525 pd=31.16 ps=46.74 $ conducts alone near 0.5 V, 78 Ohm at ss_hot, minimum L for the least capacitance at iin
XMP iin range_high low_branch vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 $ barely on at 0.5 V, kept small to add about 1 fF at iin
CLW low_branch vss 20f $ wire load

* GATE INVERTER
XMIN range_high range_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level, small
XMIP range_high range_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS width for a centred threshold

* LOW RANGE BRANCH
XRL low_branch tia_out vss sky130_fd_pr__res_high_po w=0.35 l=9.14 $ 10.06 kOhm, so the switch and the 1 MOhm in parallel give 10.0 kOhm at tt
XCL1 low_branch tia_out sky130_fd_pr__cap_mim_m3_1 w=32.71 l=32.71 $ 2.16 pF a unit, 10.8 pF in all for a loop Q near 0.6
XCL2 low_branch tia_out sky130_fd_pr__cap_mim_m3_1 w=32.71 l=32.71
XCL3 low_branch tia_out sky130_fd_pr__cap_mim_m3_1 w=32.71 l=32.71
XCL4 low_branch tia_out sky130_fd_pr__cap_mim_m3_1 w=32.71 l=32.71
XCL5 low_branch tia_out sky130_fd_pr__cap_mim_m3_1 w=32.71 l=32.71
CLB tia_out vss 1.08p $ wire load, bottom plates

.ends feedback
