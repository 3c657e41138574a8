tdc_comp offset, decision time and noise estimate
.param vdd=1.8 vref=1.2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/tdc_comp.spice

* supplies, comparator on its own for the power figure
vsupply vdd 0 {vdd}
vcomp vddcomp 0 {vdd}

* clock, 200 MHz through two bench inverters
* The hold source sits at 0 V in the transient and lifts CLKC for the .noise bias point.
vclock clocksrc 0 pulse(0 {vdd} 9.5n 50p 50p 2.45n 5n)
vclockhold clock0 clocksrc dc 0
XCK1P clock1 clock0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCK1N clock1 clock0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK2P clkc clock1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCK2N clkc clock1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inputs around 0.3 V
* The difference ramps from -10 mV to +10 mV over 200 decisions (0.1 mV each, centred on the
* CLKC edges), then sits at +1 mV and -1 mV for three decisions each. The last of each is
* measured, after more than four RC time constants.
vinp sourcep 0 pwl(0 0.295 7n 0.295 1007n 0.305 1008n 0.3005 1022n 0.3005 1023n 0.2995 1040n 0.2995)
vinn sourcen 0 pwl(0 0.305 7n 0.305 1007n 0.295 1008n 0.2995 1022n 0.2995 1023n 0.3005 1040n 0.3005)

* array impedance, about 0.9 kOhm and 2.7 pF per side
XRP sourcep topp 0 sky130_fd_pr__res_high_po_5p73 l=15
XRN sourcen topn 0 sky130_fd_pr__res_high_po_5p73 l=15
XCP topp 0 sky130_fd_pr__cap_mim_m3_1 W=36.6 L=36.6
XCN topn 0 sky130_fd_pr__cap_mim_m3_1 W=36.6 L=36.6

* noise injection, 0 V except in the .noise bias point
vprobe inp topp dc 0 ac 1
vprobn inn topn dc 0

XDUT inp inn clkc outp outn valid vddcomp 0 tdc_comp

* integration-phase hold for the .noise bias point
* These resistors are 1 TOhm in the transient and 1 mOhm in the noise analysis, where they hold
* the pair drains at their integration level and the latch nodes at reset. They are noiseless,
* so only the comparator's devices and the array resistors are counted.
vdrainp drainp 0 dc 0
vdrainn drainn 0 dc 0
rholddp xdut.dp drainp 1e12 noisy=0
rholddn xdut.dn drainn 1e12 noisy=0
rholdlp xdut.latp 0 1e12 noisy=0
rholdln xdut.latn 0 1e12 noisy=0

* pair drain currents at 1 V/mA
hsensep sensep 0 vdrainp 1k
hsensen sensen 0 vdrainn 1k

* flip-flop D inputs, controller clock net and wiring
XLOADP outp 0 sky130_fd_pr__cap_mim_m3_1 W=2.59 L=2.59
XLOADN outn 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43
XLOADV valid 0 sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39

.control
set num_threads=1
option sparse
save v(vdd) v(clkc) v(xdut.clkb) v(outp) v(outn) v(valid) v(xdut.dp) v(xdut.dn) v(xdut.latp) v(xdut.latn) i(vcomp)
tran 10p 1040n 0 50p
let vmid = v(vdd)[0]/2
set vmid = "$&vmid"

* OUTP and OUTN on a 10 ps grid for the sampling loop
linearize v(outp) v(outn)

* count decisions that OUTP wins
let vmid = $vmid
let period = 5e-9
let tfirst = 9.5e-9 + 2.35e-9
let count_p = 0
let count_undecided = 0
let count_flips = 0
let last = 0
let k = 0
while k < 200
  let index = floor((tfirst + k*period)/10e-12 + 0.5)
  let won = 0
  if v(outp)[index] > vmid
    let count_p = count_p + 1
    let won = 1
  end
  if v(outp)[index] < vmid
    if v(outn)[index] < vmid
      let count_undecided = count_undecided + 1
    end
  end
  if k > 0
    if won <> last
      let count_flips = count_flips + 1
    end
  end
  let last = won
  let k = k + 1
end

* no transition in the ramp means the offset is out of range
* The measure below then fails on purpose, and its missing vector stops the deck.
let offset_result = -10 + 0.1*(200 - count_p)
let edge_count = count_p*(200 - count_p)
if edge_count = 0
  meas tran no_transition when v(outp)=10
  let offset_result = no_transition*1
else
  echo "decisions won by OUTP: $&count_p of 200, undecided: $&count_undecided, outcome changes: $&count_flips"
  echo "offset_mv = $&offset_result"
end
set offset_result = "$&offset_result"
setplot tran1
let vmid = $vmid

* decision time at +1 mV and -1 mV, slower one
* With an offset beyond 1 mV both decisions go the same way, so the winner is found from the
* sum of the two outputs (the loser stays low).
let outputs = v(outp) + v(outn)
meas tran clock_a when v(clkc)=vmid rise=203
meas tran valid_a when v(valid)=vmid rise=203
meas tran output_a when outputs=vmid td=1019n rise=1
meas tran clock_b when v(clkc)=vmid rise=206
meas tran valid_b when v(valid)=vmid rise=206
meas tran output_b when outputs=vmid td=1034n rise=1
let decision_a = (valid_a - clock_a)*1e9
let decision_b = (valid_b - clock_b)*1e9
let decision_result = max(decision_a, decision_b)
echo "decision_ns = $&decision_result"
let margin_result = min(valid_a - output_a, valid_b - output_b)*1e12
echo "valid_after_output_ps = $&margin_result"

* reset residue when VALID falls
meas tran residue_dp find v(xdut.dp) when v(valid)=vmid fall=203
meas tran residue_dn find v(xdut.dn) when v(valid)=vmid fall=203
meas tran residue_lp find v(xdut.latp) when v(valid)=vmid fall=203
meas tran residue_ln find v(xdut.latn) when v(valid)=vmid fall=203
let residue_result = max(max(residue_dp, residue_dn), max(residue_lp, residue_ln))/v(vdd)[0]*100
echo "reset_residue_pct = $&residue_result"

* power at 90 M decisions per second, from the comparator supply over the last four decisions
meas tran charge integ i(vcomp) from=1019n to=1039n
let power_result = -charge*v(vdd)[0]/4*90e6*1e6
echo "power_uw = $&power_result"

* integration window: tail switch on to the first latch node at 0.3 V
meas tran tail_on when v(xdut.clkb)=vmid td=1019n fall=1
meas tran latch_rise_p when v(xdut.latp)=0.3 td=1019n rise=1
meas tran latch_rise_n when v(xdut.latn)=0.3 td=1019n rise=1
let latch_rise = min(latch_rise_p, latch_rise_n)
meas tran drain_mean_p avg v(xdut.dp) from=$&tail_on to=$&latch_rise
meas tran drain_mean_n avg v(xdut.dn) from=$&tail_on to=$&latch_rise
let drain_level = (drain_mean_p + drain_mean_n)/2
let window = latch_rise - tail_on
let bandwidth = 1/(2*window)
let window_ps = window*1e12
set bandwidth = "$&bandwidth"
set window_ps = "$&window_ps"
set drain_level = "$&drain_level"

* noise bias: tail on, inputs at the measured offset, drains at their mean level, latch at reset
save all
let supply = v(vdd)[0]
alter vclockhold dc = $&supply
let probe = ($offset_result + 10)*1e-3
alter vprobe dc = $&probe
alter vdrainp dc = $drain_level
alter vdrainn dc = $drain_level
alter rholddp = 1e-3
alter rholddn = 1e-3
alter rholdlp = 1e-3
alter rholdln = 1e-3
op
let pair_current = (i(vdrainp) + i(vdrainn))/2
let latch_current = max(abs(v(xdut.latp)), abs(v(xdut.latn)))/1e-3
let headroom = min(v(inp) - v(xdut.dp), v(inn) - v(xdut.dn))
echo "noise bias: pair at $&pair_current A a side, drains at $drain_level V, tail at $&v(xdut.tail) V"

* A drain below its gate keeps the PMOS pair saturated for any threshold.
let noise_valid = 1
if headroom < 0
  echo "input pair not saturated at the noise bias point"
  let noise_valid = 0
end
if latch_current > 0.01*pair_current
  echo "latch conducts at the noise bias point"
  let noise_valid = 0
end
set noise_valid = "$&noise_valid"

* An integrator with window T has a noise bandwidth of 1/(2T).
* The last argument keeps each device's share, which the resistor check reads.
noise v(sensep, sensen) vprobe dec 20 10k $bandwidth 1
let noise_result = inoise_total*1e6
let pair_share = sqrt(inoise_total.m.xdut.xmip.msky130_fd_pr__pfet_01v8_lvt^2 + inoise_total.m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt^2)*1e6
let array_share = 0
let array_share = sqrt(inoise_total_r.xrp.x0.rbody^2 + inoise_total_r.xrn.x0.rbody^2)*1e6
echo "input pair $&pair_share uV rms, array resistors $&array_share uV rms"
let noise_valid = $noise_valid

* Each array side should add close to kT/C of its 2.7 pF (about 39 uV), so a silent poly model shows here.
if array_share < 20
  echo "array resistors are silent in .noise"
  let noise_valid = 0
end

* A failed check prints no figure and voids the run through the failed measure.
if noise_valid
  echo "The noise figure is a .noise estimate of the integration phase, because ngspice devices are silent in transient."
  echo "noise_estimate_uv_rms = $&noise_result"
  echo "integration_ps = $window_ps"
else
  setplot tran1
  meas tran noise_invalid when v(outp)=10
  let noise_result = noise_invalid*1
end
.endc
.end
