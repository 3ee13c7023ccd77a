* StrongARM comparator with signal and threshold paired per side, SR latch on the decisions

.subckt comparator inp inn thp thn clk dp dn q qb vddd vssd

* input pairs, one tail each
* Each pair compares a signal with a threshold of the same side, so it stays near balance at the trip
* point for every threshold and tail mismatch barely moves the offset.
XM1 xa inp tail1 vssd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt for headroom at 0.5 V common mode; 4 x 0.4 for offset
XM2 xb thp tail1 vssd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 xa thn tail2 vssd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 xb inn tail2 vssd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 tail1 clk vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 0.5 ns decision at ss_cold
XM6 tail2 clk vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regenerative latch
* The latch NMOS reach the input at a fifth of their mismatch at the +/-0.25 V thresholds, and at
* l = 0.15 the kit gives them 20 mV sigma, so they are 2 / 0.3 (6 mV) with the same W/L.
XM7 outa outb xa vssd sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 outb outa xb vssd sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 outa outb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 outb outa vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
XM11 outa clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ resets well inside 5 ns
XM12 outb clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM13 xa clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM14 xb clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* decision inverters
* Strong NMOS pulls the trip point low, so dp and dn stay low while both outputs fall together.
XM15 dp outa vddd vddd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM16 dp outa vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 dn outb vddd vddd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM18 dn outb vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR SR latch, holds through reset
XM19 qp dn vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 q qb qp vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21 q dn vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM22 q qb vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM23 qbp dp vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 qb q qbp vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM25 qb dp vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM26 qb q vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends comparator
