* Threshold ladder from vrefp to vrefn

.subckt ladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vssa

* eight equal sections
* About 2.2 kohm each with the heads, so the string draws about 27 uA from the references.
XR1 vrefn t1 vssa sky130_fd_pr__res_high_po w=1 l=6
XR2 t1 t2 vssa sky130_fd_pr__res_high_po w=1 l=6
XR3 t2 t3 vssa sky130_fd_pr__res_high_po w=1 l=6
XR4 t3 t4 vssa sky130_fd_pr__res_high_po w=1 l=6
XR5 t4 t5 vssa sky130_fd_pr__res_high_po w=1 l=6
XR6 t5 t6 vssa sky130_fd_pr__res_high_po w=1 l=6
XR7 t6 t7 vssa sky130_fd_pr__res_high_po w=1 l=6
XR8 t7 vrefp vssa sky130_fd_pr__res_high_po w=1 l=6

* tap decoupling
* Only t2 to t6 feed comparators. Each holds about 2 pF to absorb the kickback of every
* comparator strobed on the same edge.
XC2 t2 vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XC3 t3 vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XC4 t4 vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XC5 t5 vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XC6 t6 vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends ladder
