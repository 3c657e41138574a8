tdc_comp offset and kickback from floating plates, decision time, power and noise estimate
.param vdd=1.8 vref=1.2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/tdc_comp.spice

* supplies, comparator on its own for the power figure
vsupply vdd 0 {vdd}
vcomp vddcomp 0 {vdd}

* clock, one decision every 7 ns through two bench inverters
* The idle source pulls the clock pulses down by the supply for the first 12.5 ns of every
* 35 ns step, so each step begins with a long reset while the plates are loaded. The hold
* source sits at 0 V in the transient and lifts CLKC for the .noise bias point.
vclock clocksrc 0 pulse(0 {vdd} 0 50p 50p 4.45n 7n)
vidle clockidle clocksrc pulse({-vdd} 0 12.5n 50p 50p 21.45n 35n)
vclockhold clock0 clockidle dc 0
XCK1P clock1 clock0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCK1N clock1 clock0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK2P clkc clock1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCK2N clkc clock1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* plate sources
* At the start of each step the sources move to the next common mode and difference, the
* switches load the plates from 1.5 ns to 13 ns, and three decisions follow on the floating
* plates at 14, 21 and 28 ns. The difference changes sign from step to step, so each first
* floating decision follows decisions of the other outcome:
*   0.1 V +20 mV, 0.2 V -20 mV, 0.3 V +20 mV, 0.4 V -20 mV, 0.5 V +20 mV, 0.6 V -20 mV,
*   0.3 V +500 mV as in a sign decision, then 0.65 V +1 mV and 0.02 V -1 mV for the decision
*   time at the ends of the range
vinp sourcep 0 pwl(0 0.11 36n 0.11 36.2n 0.19 71n 0.19 71.2n 0.31 106n 0.31 106.2n 0.39
+ 141n 0.39 141.2n 0.51 176n 0.51 176.2n 0.59 211n 0.59 211.2n 0.55 246n 0.55 246.2n 0.6505
+ 281n 0.6505 281.2n 0.0195)
vinn sourcen 0 pwl(0 0.09 36n 0.09 36.2n 0.21 71n 0.21 71.2n 0.29 106n 0.29 106.2n 0.41
+ 141n 0.41 141.2n 0.49 176n 0.49 176.2n 0.61 211n 0.61 211.2n 0.05 246n 0.05 246.2n 0.6495
+ 281n 0.6495 281.2n 0.0205)
vsample samplesrc 0 pulse({vdd} 0 13n 50p 50p 23.45n 35n)
XSW1P sample1 samplesrc vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSW1N sample1 samplesrc 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2P sample sample1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW2N sample sample1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switches of about 300 Ohm, settled within the load phase
XSWP sourcep sample topp 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSWN sourcen sample topn 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* top plates, about 2.7 pF a side
XCP topp 0 sky130_fd_pr__cap_mim_m3_1 W=36.6 L=36.6
XCN topn 0 sky130_fd_pr__cap_mim_m3_1 W=36.6 L=36.6

* noise injection, 0 V except in the .noise bias point
vprobe inp topp dc 0 ac 1
vprobn inn topn dc 0

XDUT inp inn clkc vddcomp outp outn valid vddcomp 0 tdc_comp

* integration-phase hold for the .noise bias point
* These resistors are 1 TOhm in the transient and 1 mOhm in the noise analysis, where they hold
* the plates at their sources, the pair drains at their integration level and the latch nodes
* at reset. They are noiseless, so only the comparator's devices are counted.
vdrainp drainp 0 dc 0
vdrainn drainn 0 dc 0
rholdtp topp sourcep 1e12 noisy=0
rholdtn topn sourcen 1e12 noisy=0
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
save v(vdd) v(clkc) v(outp) v(outn) v(valid) v(topp) v(topn) v(xdut.tail) v(xdut.dp) v(xdut.dn)
+ v(xdut.latp) v(xdut.latn) i(vcomp)
tran 10p 316n 0 50p
let supply = v(vdd)[0]
set supply = "$&supply"
linearize v(clkc) v(outp) v(outn) v(valid) v(topp) v(topn) v(xdut.tail) v(xdut.dp) v(xdut.dn)
+ v(xdut.latp) v(xdut.latn) i(vcomp)
let supply = $supply
let vmid = supply/2
let step = 10e-12
let period = 7e-9
let segment = 35e-9

* each floating decision
* Plate difference and common mode 100 ps before the clock edge and 100 ps before the next one.
* Times come from counting grid points below mid-supply from 100 ps before the edge to the end
* of the clock pulse, because each signal crosses once in that window.
let kick_worst = vector(7)*0
let drift_worst = vector(7)*0
let decision_result = 0
let margin_result = 1e6
let residue_result = 0
let charge = 0
let undecided = 0
let s = 0
while s < 9
  let k = 2
  while k < 5
    let edge = s*segment + k*period
    let before = floor((edge - 100e-12)/step + 0.5)
    let after = before + floor(period/step + 0.5)
    if s < 7
      let kick = abs((v(topp)[after] - v(topn)[after]) - (v(topp)[before] - v(topn)[before]))
      let drift = abs((v(topp)[after] + v(topn)[after]) - (v(topp)[before] + v(topn)[before]))/2
      if kick > kick_worst[s]
        let kick_worst[$&s] = kick
      end
      if drift > drift_worst[s]
        let drift_worst[$&s] = drift
      end
    end
    if s < 6
      let drawn = i(vcomp)[$&before,$&after]
      let charge = charge - mean(drawn)*period
    end
    let residue = max(max(v(xdut.tail)[after], v(xdut.latp)[after]), max(v(xdut.dp)[after], v(xdut.dn)[after]))
    let residue_result = max(residue_result, max(residue, v(xdut.latn)[after]))
    let last = before + floor(4.5e-9/step + 0.5)
    let clock_low = v(clkc)[$&before,$&last] lt vmid
    let valid_low = v(valid)[$&before,$&last] lt vmid
    let outputs_low = (v(outp)[$&before,$&last] + v(outn)[$&before,$&last]) lt vmid
    let clock_count = mean(clock_low)*length(clock_low)
    let valid_count = mean(valid_low)*length(valid_low)
    let outputs_count = mean(outputs_low)*length(outputs_low)
    if valid_count > length(valid_low) - 2
      let undecided = undecided + 1
    end
    let decision_result = max(decision_result, (valid_count - clock_count)*step*1e9)
    let margin_result = min(margin_result, (valid_count - outputs_count)*step*1e12)
    let k = k + 1
  end
  let s = s + 1
end

* kickback and decision figures
let kick_mv = kick_worst*1e3
let kick_0p1 = kick_mv[0]
let kick_0p2 = kick_mv[1]
let kick_0p3 = kick_mv[2]
let kick_0p4 = kick_mv[3]
let kick_0p5 = kick_mv[4]
let kick_0p6 = kick_mv[5]
let kick_wide = kick_mv[6]
let kick_result = vecmax(kick_mv[0,5])
let drift_result = vecmax(drift_worst)*1e3
echo "kickback_cm_0p1_mv = $&kick_0p1"
echo "kickback_cm_0p2_mv = $&kick_0p2"
echo "kickback_cm_0p3_mv = $&kick_0p3"
echo "kickback_cm_0p4_mv = $&kick_0p4"
echo "kickback_cm_0p5_mv = $&kick_0p5"
echo "kickback_cm_0p6_mv = $&kick_0p6"
echo "kickback_mv = $&kick_result"
echo "kickback_wide_mv = $&kick_wide"
echo "common_mode_drift_mv = $&drift_result"

* A decision that never came leaves no figure for its timing, and voids the run.
if undecided > 0
  echo "$&undecided decisions without VALID"
  meas tran no_decision when v(valid)=10
  let decision_result = no_decision*1
else
  echo "decision_ns = $&decision_result"
  echo "valid_after_output_ps = $&margin_result"
end
let residue_result = residue_result/supply*100
echo "reset_residue_pct = $&residue_result"

* power at 90 M decisions per second, the mean of the 18 decisions at 0.1 to 0.6 V
let power_result = charge/18*supply*90e6*1e6
echo "power_uw = $&power_result"

* integration window of the first floating decision at 0.3 V
* tail switch on to the first latch node at 0.3 V
setplot tran1
let vmid = $supply/2
meas tran tail_on when v(clkc)=vmid td=83.8n rise=1
meas tran latch_rise_p when v(xdut.latp)=0.3 td=83.8n rise=1
meas tran latch_rise_n when v(xdut.latn)=0.3 td=83.8n rise=1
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

* offset from the plates, by bisection at each common mode
* Each trial loads the plates from the sources, opens the switches 1 ns before the clock and
* reads the outputs 4.4 ns after it. The bracket holds the plate differences just before the
* clock, so switch injection is taken out. Both ends of +-20 mV are tried first, and an
* offset beyond them voids the run. Nine halvings leave a bracket of 0.08 mV.
setplot new
set results = $curplot
let offsets = vector(6)*0
let out_of_range = 0
let c = 0
while c < 6
  let common = 0.1 + 0.1*c
  let low = -0.02
  let high = 0.02
  let low_plates = 0
  let high_plates = 0
  let trial = 0
  while trial < 11
    if trial = 0
      let difference = low
    else
      if trial = 1
        let difference = high
      else
        let difference = (low + high)/2
      end
    end
    let plus = common + difference/2
    let minus = common - difference/2
    alter @vinp[pwl] = [ 0 $&plus 1e-6 $&plus ]
    alter @vinn[pwl] = [ 0 $&minus 1e-6 $&minus ]
    tran 10p 18.5n 0 50p
    set raw = $curplot
    linearize v(topp) v(topn) v(outp) v(outn)
    set grid = $curplot
    let plates = v(topp)[1390] - v(topn)[1390]
    let outcome = v(outp)[1840] gt $supply/2
    set plates = "$&plates"
    set outcome = "$&outcome"
    setplot $results
    destroy $raw
    destroy $grid
    let plates = $plates
    let outcome = $outcome
    if trial = 0
      let low_plates = plates
      let out_of_range = max(out_of_range, outcome)
    end
    if trial = 1
      let high_plates = plates
      let out_of_range = max(out_of_range, 1 - outcome)
    end
    if trial > 1
      if outcome = 1
        let high = difference
        let high_plates = plates
      else
        let low = difference
        let low_plates = plates
      end
    end
    let trial = trial + 1
  end
  let offsets[$&c] = (low_plates + high_plates)/2*1e3
  let c = c + 1
end
let offset_0p1 = offsets[0]
let offset_0p2 = offsets[1]
let offset_0p3 = offsets[2]
let offset_0p4 = offsets[3]
let offset_0p5 = offsets[4]
let offset_0p6 = offsets[5]
let offset_spread = vecmax(offsets) - vecmin(offsets)
if out_of_range
  echo "offset beyond +-20 mV at one common mode at least"
  setplot tran1
  meas tran no_offset when v(outp)=10
  let offset_0p3 = no_offset*1
else
  echo "offset_cm_0p1_mv = $&offset_0p1"
  echo "offset_cm_0p2_mv = $&offset_0p2"
  echo "offset_cm_0p3_mv = $&offset_0p3"
  echo "offset_cm_0p4_mv = $&offset_0p4"
  echo "offset_cm_0p5_mv = $&offset_0p5"
  echo "offset_cm_0p6_mv = $&offset_0p6"
  echo "offset_spread_mv = $&offset_spread"
  echo "offset_mv = $&offset_0p3"
end

* noise bias: tail on, plates at the offset at 0.3 V, drains at their mean level, latch at reset
* The idle source sits at -1.8 V at time zero, so the hold source lifts CLKC by twice the supply.
setplot $results
let lift = 2*$supply
let plus = 0.3 + offset_0p3*0.5e-3
let minus = 0.3 - offset_0p3*0.5e-3
alter @vinp[pwl] = [ 0 $&plus 1e-6 $&plus ]
alter @vinn[pwl] = [ 0 $&minus 1e-6 $&minus ]
alter vclockhold dc = $&lift
alter vdrainp dc = $drain_level
alter vdrainn dc = $drain_level
alter rholdtp = 1e-3
alter rholdtn = 1e-3
alter rholddp = 1e-3
alter rholddn = 1e-3
alter rholdlp = 1e-3
alter rholdln = 1e-3
save all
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
if pair_current < 1e-6
  echo "input pair off at the noise bias point"
  let noise_valid = 0
end
set noise_valid = "$&noise_valid"

* An integrator with window T has a noise bandwidth of 1/(2T).
* The last argument keeps each device's share for the pair figure.
noise v(sensep, sensen) vprobe dec 20 10k $bandwidth 1
let noise_result = inoise_total*1e6
let pair_share = sqrt(inoise_total.m.xdut.xmip.msky130_fd_pr__pfet_01v8_lvt^2 + inoise_total.m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt^2)*1e6
echo "input pair $&pair_share uV rms of $&noise_result uV rms"
let noise_valid = $noise_valid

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
