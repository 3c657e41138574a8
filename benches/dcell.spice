* dcell: the four delay cells on their shared bias, each alone and while the others switch

.param vdd=1.8 vref=1.2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/tdc_dbias.spice
.include spice/tdc_dcell.spice
.csparam vhalf={vdd/2}
.csparam supply={vdd}

* supply through the package, 100 pF on the die
VSUP pkg 0 {vdd}
RPKG pkg lpkg 0.5
LPKG lpkg vdd 1n
CDIE vdd 0 100p

XBIAS vbp vdd 0 tdc_dbias
CWVBP vbp 0 20f

* cells as in the converter, each driven by a kit buffer from 50 ohm
* Alone: clk at 100 ns, to at 120 ns, end1 (and end2 after it) at 150 ns.
* Together: to starts at 200 ns inside a train of clk pulses 6.5 ns apart, as VALID
* runs during a conversion, and end1 starts 0.3 ns after the last clk edge at 250 ns.
VCLK sclk 0 PWL(0 0 100n 0 100.05n {vdd} 110n {vdd} 110.05n 0
+ 199n 0 199.05n {vdd} 202.5n {vdd} 202.55n 0
+ 205.5n 0 205.55n {vdd} 209n {vdd} 209.05n 0
+ 212n 0 212.05n {vdd} 215.5n {vdd} 215.55n 0
+ 250n 0 250.05n {vdd} 253.5n {vdd} 253.55n 0)
VTO sto 0 PWL(0 0 120n 0 120.05n {vdd} 140n {vdd} 140.05n 0
+ 200n 0 200.05n {vdd} 230n {vdd} 230.05n 0)
VEND send 0 PWL(0 0 150n 0 150.05n {vdd} 170n {vdd} 170.05n 0
+ 250.3n 0 250.35n {vdd} 270n {vdd} 270.05n 0)
RCLK sclk dclk 50
RTO sto dto 50
REND send dend 50
XBCLK dclk 0 0 vdd vdd inclk sky130_fd_sc_hd__buf_1
XBTO dto 0 0 vdd vdd into sky130_fd_sc_hd__buf_1
XBEND dend 0 0 vdd vdd inend1 sky130_fd_sc_hd__buf_1

XCLK inclk outclk vbp vdd 0 tdc_dcell
XTO into outto vbp vdd 0 tdc_dcell periods=3
XEND1 inend1 outend1 vbp vdd 0 tdc_dcell
XEND2 outend1 outend2 vbp vdd 0 tdc_dcell periods=2

* outputs loaded with their wire and one gate
CCLK outclk 0 5f
CTO outto 0 5f
CEND1 outend1 0 5f
CEND2 outend2 0 5f
XLCLK outclk 0 0 vdd vdd lclk sky130_fd_sc_hd__inv_1
XLTO outto 0 0 vdd vdd lto sky130_fd_sc_hd__inv_1
XLEND1 outend1 0 0 vdd vdd lend1 sky130_fd_sc_hd__inv_1
XLEND2 outend2 0 0 vdd vdd lend2 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(inclk) v(outclk) v(into) v(outto) v(inend1) v(outend1) v(outend2) v(vbp) v(vdd) i(VSUP)
tran 10p 280n

* alone
meas tran dl_clk trig v(inclk) val=vhalf rise=1 td=95n targ v(outclk) val=vhalf rise=1 td=95n
meas tran dl_to trig v(into) val=vhalf rise=1 td=115n targ v(outto) val=vhalf rise=1 td=115n
meas tran dl_end1 trig v(inend1) val=vhalf rise=1 td=145n targ v(outend1) val=vhalf rise=1 td=145n
meas tran dl_end2 trig v(outend1) val=vhalf rise=1 td=145n targ v(outend2) val=vhalf rise=1 td=145n

* together
meas tran dt_clk1 trig v(inclk) val=vhalf rise=1 td=195n targ v(outclk) val=vhalf rise=1 td=195n
meas tran dt_clk2 trig v(inclk) val=vhalf rise=1 td=204n targ v(outclk) val=vhalf rise=1 td=204n
meas tran dt_clk3 trig v(inclk) val=vhalf rise=1 td=211n targ v(outclk) val=vhalf rise=1 td=211n
meas tran dt_clk4 trig v(inclk) val=vhalf rise=1 td=245n targ v(outclk) val=vhalf rise=1 td=245n
meas tran dt_to trig v(into) val=vhalf rise=1 td=195n targ v(outto) val=vhalf rise=1 td=195n
meas tran dt_end1 trig v(inend1) val=vhalf rise=1 td=245n targ v(outend1) val=vhalf rise=1 td=245n
meas tran dt_end2 trig v(outend1) val=vhalf rise=1 td=245n targ v(outend2) val=vhalf rise=1 td=245n

* idle supply current, bias and leakage, between the two phases
meas tran idle_current avg i(VSUP) from=180n to=195n

let clk_ns = dl_clk*1e9
let timeout_ns = dl_to*1e9
let end1_ns = dl_end1*1e9
let end2_ns = dl_end2*1e9
* largest relative shift, as a running maximum
let shift = abs(dt_clk1/dl_clk - 1)
let next = abs(dt_clk2/dl_clk - 1)
let shift = (shift + next + abs(shift - next))/2
let next = abs(dt_clk3/dl_clk - 1)
let shift = (shift + next + abs(shift - next))/2
let next = abs(dt_clk4/dl_clk - 1)
let shift = (shift + next + abs(shift - next))/2
let next = abs(dt_to/dl_to - 1)
let shift = (shift + next + abs(shift - next))/2
let next = abs(dt_end1/dl_end1 - 1)
let shift = (shift + next + abs(shift - next))/2
let next = abs(dt_end2/dl_end2 - 1)
let shift = (shift + next + abs(shift - next))/2
let coupling_pct = 100*shift
let idle_uw = -idle_current*supply*1e6
print clk_ns timeout_ns end1_ns end2_ns
print dt_clk1 dt_clk2 dt_clk3 dt_clk4 dt_to dt_end1 dt_end2
print coupling_pct
print idle_uw
.endc

.end
