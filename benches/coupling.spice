TexDeadTimeTDC supply-coupling bench: PFD, switches and array, VDD stepped between the input edges

.param vdd=1.8 vref=1.2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/tdc_pfd.spice
.include ../spice/tdc_rcsw.spice
.include ../spice/tdc_carray.spice

* START leads STOP by 0.5 ns, and the die supply steps by dv (10 mV) midway between them
.param dv=0 t0=4.5n dt=0.5n
.param tstep={t0 + dt/2}

* die supply, held by its source so that the step is exact at the PFD
VSUP vddd 0 PWL(0 {vdd} {tstep} {vdd} {tstep + 50p} {vdd + dv})

* reference: 10 ohm, 1 nH
VREFS refin 0 {vref}
RREF refin ref1 10
LREF ref1 vrefd 1n

* inputs from 50 ohm with 50 ps edges
VSTART starts 0 PWL(0 0 {t0} 0 {t0 + 50p} {vdd})
RSTART starts start 50
VSTOP stops 0 PWL(0 0 {t0 + dt} 0 {t0 + dt + 50p} {vdd})
RSTOP stops stop 50

* controller outputs through kit cells, reset released before ARM
VARM arms 0 PWL(0 0 2.5n 0 2.55n {vdd})
VRST rsts 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
XBARM arms 0 0 vddd vddd arm sky130_fd_sc_hd__buf_2
XBRST rsts 0 0 vddd vddd rsttop sky130_fd_sc_hd__buf_2
XBRNG 0 0 0 vddd vddd range_q sky130_fd_sc_hd__buf_2

* front end, bottom plates at VSS
XPFD start stop arm up dn ph sampled vddf vddd 0 tdc_pfd
XRCSW vrefd up dn range_q rsttop topp topn vddf 0 tdc_rcsw
XARRAY topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tdc_carray
XLPH ph 0 0 vddd vddd ph_load sky130_fd_sc_hd__inv_1
XLSAMPLED sampled 0 0 vddd vddd sampled_load sky130_fd_sc_hd__inv_1
CWTOPP topp 0 10f
CWTOPN topn 0 10f
CWUP up 0 10f
CWDN dn 0 10f

* one unit capacitor charged by a ramp of 0.1 V/ns
XUNIT unit 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
VUNIT unit 0 PWL(0 0 7n 0.7)

.control
set num_threads=1

* switch gates cross 0.6 V as in the front-end bench
tran 2p 7n 0 2p
meas tran pon when v(xrcsw.pfg)=0.6 fall=1
meas tran non when v(xrcsw.nfg)=0.6 fall=1
meas tran unitcurrent avg i(vunit) from=1n to=6n
let skew = (non - pon) * 1e12
let unitff = abs(unitcurrent) / 1e8 * 1e15
set skew = "$&skew"
set unitff = "$&unitff"

alterparam dv=10m
reset
tran 2p 7n 0 2p
meas tran ponstep when v(xrcsw.pfg)=0.6 fall=1
meas tran nonstep when v(xrcsw.nfg)=0.6 fall=1
let coupling = ((nonstep - ponstep) * 1e12 - $skew) / 10
echo "skew_ps = $skew"
echo "coupling_ps_per_mv = $&coupling"
echo "unit_ff = $unitff"
.endc

.end
