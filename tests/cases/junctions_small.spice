* two inverters, a switched well and a pair in that well
.subckt inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w={0.5 * 2} l=0.15 $ width as an expression
.ends inv

.subckt top in out en vdd vss
X1 in mid vdd vss inv
X2 mid out
+ vdd vss inv
XW nwell en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XPAIR out mid tail nwell sky130_fd_pr__pfet_01v8_lvt W=4 L=1
XR vdd nwell vss sky130_fd_pr__res_high_po_0p69 l=10
.ends top

XTOP a b en vsup 0 top
