* Final 2-bit flash: three comparators and a thermometer-to-binary encoder

.subckt flash2 inp inn t6 t4 t2 clk b1 b0 vddd vssd

* comparators at +0.25 V, 0 and -0.25 V
XHIGH inp inn t6 t2 clk dphigh dnhigh qhigh qbhigh vddd vssd comparator
XMID inp inn t4 t4 clk dpmid dnmid qmid qbmid vddd vssd comparator
XLOW inp inn t2 t6 clk dplow dnlow qlow qblow vddd vssd comparator

* b1 = mid
XMB1P b1 qbmid vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1N b1 qbmid vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* b0 = high or (low and not mid)
XMODDP1 odd qlow vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMODDP2 odd qbmid vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMODDN1 odd qlow modd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMODDN2 modd qbmid vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB0P1 b0 qbhigh vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB0P2 b0 odd vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB0N1 b0 qbhigh mb0 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB0N2 mb0 odd vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends flash2
