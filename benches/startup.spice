* startup: tdc_dcell delay after VDD ramps from 0 V with the shared bias at zero current

.param vdd=1.8 vref=1.2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/tdc_dbias.spice
.include spice/tdc_dcell.spice

* The three other cells of the converter sit idle on the same bias line and load it.

* ramp and edge times
* The IN edge comes 40 ns after each ramp ends. A bias that has not started
* leaves x at 0 V, so OUT never rises and the measure fails.
.param tramp_fast=10n tramp_slow=1u twait=40n tedge_fast={tramp_fast+twait} tedge_slow={tramp_slow+twait}
.csparam vhalf={vdd/2}
.csparam tsearch_fast={tedge_fast-1n}
.csparam tsearch_slow={tedge_slow-1n}

* fast ramp, through the package to 100 pF of die capacitance
VRAMPF pkgf 0 PWL(0 0 {tramp_fast} {vdd})
RPKGF pkgf lpkgf 0.5
LPKGF lpkgf vddf 1n
CDIEF vddf 0 100p
VEDGEF edgef 0 PWL(0 0 {tramp_fast} {vdd} {tedge_fast} {vdd} {tedge_fast+50p} 0)
RSRCF edgef drvf 50
XDRVF drvf 0 0 vddf vddf inf sky130_fd_sc_hd__inv_1
XBIASF vbpf vddf 0 tdc_dbias
CWVBPF vbpf 0 20f
XDUTF inf outf vbpf vddf 0 tdc_dcell
XTOF 0 tof vbpf vddf 0 tdc_dcell periods=3
XENDF 0 endaf vbpf vddf 0 tdc_dcell
XENDDF endaf enddf vbpf vddf 0 tdc_dcell periods=2
CLOADF outf 0 5f
XLOADF outf 0 0 vddf vddf nextf sky130_fd_sc_hd__inv_1

* slow ramp, same network
VRAMPS pkgs 0 PWL(0 0 {tramp_slow} {vdd})
RPKGS pkgs lpkgs 0.5
LPKGS lpkgs vdds 1n
CDIES vdds 0 100p
VEDGES edges 0 PWL(0 0 {tramp_slow} {vdd} {tedge_slow} {vdd} {tedge_slow+50p} 0)
RSRCS edges drvs 50
XDRVS drvs 0 0 vdds vdds ins sky130_fd_sc_hd__inv_1
XBIASS vbps vdds 0 tdc_dbias
CWVBPS vbps 0 20f
XDUTS ins outs vbps vdds 0 tdc_dcell
XTOS 0 tos vbps vdds 0 tdc_dcell periods=3
XENDS 0 endas vbps vdds 0 tdc_dcell
XENDDS endas endds vbps vdds 0 tdc_dcell periods=2
CLOADS outs 0 5f
XLOADS outs 0 0 vdds vdds nexts sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(inf) v(outf) v(ins) v(outs)
tran 10p 1.06u uic

meas tran t_in_fast when v(inf)=vhalf rise=1 td=tsearch_fast
meas tran t_out_fast when v(outf)=vhalf rise=1 td=tsearch_fast
meas tran t_in_slow when v(ins)=vhalf rise=1 td=tsearch_slow
meas tran t_out_slow when v(outs)=vhalf rise=1 td=tsearch_slow

let delay_fast_ramp_ns = (t_out_fast - t_in_fast)*1e9
let delay_slow_ramp_ns = (t_out_slow - t_in_slow)*1e9
if delay_fast_ramp_ns > delay_slow_ramp_ns
  let delay_ns = delay_fast_ramp_ns
else
  let delay_ns = delay_slow_ramp_ns
end
print delay_fast_ramp_ns
print delay_slow_ramp_ns
print delay_ns
.endc

.end
