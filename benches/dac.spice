TexDeadTimeTDC DAC step bench: tdc_carray with tdc_dacdrv and the comparator input as load

.param vdd=1.8 vref=1.2
.csparam vddc={vdd}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/tdc_carray.spice
.include ../spice/tdc_dacdrv.spice

* supplies
VDD vdd 0 {vdd}
VREFS vref_source 0 {vref}
RREF vref_source vref_wire 10
LREF vref_wire vref 1n

* device under test
XARRAY topp topn bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 tdc_carray
XDRV dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vdd 0 tdc_dacdrv

* Stand-in for the comparator input: the PMOS input pair of a StrongARM as it
* starts to evaluate, sources tied to VDD as with the tail switch closed, drains at
* VSS where the reset left them, bulk on VDD.
XMIP 0 topp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=66 L=1.5 ad=19.14 as=19.14 pd=132.58 ps=132.58
XMIN 0 topn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=66 L=1.5 ad=19.14 as=19.14 pd=132.58 ps=132.58

* top-plate reset, released at 4 ns
VRST rst 0 PWL(0 {vdd} 4n {vdd} 4.05n 0)
XMRP topp rst 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRN topn rst 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* controller outputs, one bit every 4 ns, side P from bit 6 down, then side N
VP6 inp6 0 PWL(0 0 6n 0 6.05n {vdd})
VP5 inp5 0 PWL(0 0 10n 0 10.05n {vdd})
VP4 inp4 0 PWL(0 0 14n 0 14.05n {vdd})
VP3 inp3 0 PWL(0 0 18n 0 18.05n {vdd})
VP2 inp2 0 PWL(0 0 22n 0 22.05n {vdd})
VP1 inp1 0 PWL(0 0 26n 0 26.05n {vdd})
VP0 inp0 0 PWL(0 0 30n 0 30.05n {vdd})
VN6 inn6 0 PWL(0 0 34n 0 34.05n {vdd})
VN5 inn5 0 PWL(0 0 38n 0 38.05n {vdd})
VN4 inn4 0 PWL(0 0 42n 0 42.05n {vdd})
VN3 inn3 0 PWL(0 0 46n 0 46.05n {vdd})
VN2 inn2 0 PWL(0 0 50n 0 50.05n {vdd})
VN1 inn1 0 PWL(0 0 54n 0 54.05n {vdd})
VN0 inn0 0 PWL(0 0 58n 0 58.05n {vdd})

XLP6 inp6 0 0 vdd vdd dp6 sky130_fd_sc_hd__buf_2
XLP5 inp5 0 0 vdd vdd dp5 sky130_fd_sc_hd__buf_2
XLP4 inp4 0 0 vdd vdd dp4 sky130_fd_sc_hd__buf_2
XLP3 inp3 0 0 vdd vdd dp3 sky130_fd_sc_hd__buf_2
XLP2 inp2 0 0 vdd vdd dp2 sky130_fd_sc_hd__buf_2
XLP1 inp1 0 0 vdd vdd dp1 sky130_fd_sc_hd__buf_2
XLP0 inp0 0 0 vdd vdd dp0 sky130_fd_sc_hd__buf_2
XLN6 inn6 0 0 vdd vdd dn6 sky130_fd_sc_hd__buf_2
XLN5 inn5 0 0 vdd vdd dn5 sky130_fd_sc_hd__buf_2
XLN4 inn4 0 0 vdd vdd dn4 sky130_fd_sc_hd__buf_2
XLN3 inn3 0 0 vdd vdd dn3 sky130_fd_sc_hd__buf_2
XLN2 inn2 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_2
XLN1 inn1 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_2
XLN0 inn0 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(topp) v(topn) v(dp6) v(bp6) v(vref) i(VREFS)
shell rm -f dac_steps.txt
tran 10p 62n 0 10p

* settled top plates, 0.1 ns before each step and at the end
meas tran vp00 find v(topp) at=5.9n
meas tran vp01 find v(topp) at=9.9n
meas tran vp02 find v(topp) at=13.9n
meas tran vp03 find v(topp) at=17.9n
meas tran vp04 find v(topp) at=21.9n
meas tran vp05 find v(topp) at=25.9n
meas tran vp06 find v(topp) at=29.9n
meas tran vp07 find v(topp) at=33.9n
meas tran vn07 find v(topn) at=33.9n
meas tran vn08 find v(topn) at=37.9n
meas tran vn09 find v(topn) at=41.9n
meas tran vn10 find v(topn) at=45.9n
meas tran vn11 find v(topn) at=49.9n
meas tran vn12 find v(topn) at=53.9n
meas tran vn13 find v(topn) at=57.9n
meas tran vn14 find v(topn) at=61.9n

* side, bit, before (V), after (V)
echo "P 6 $&vp00 $&vp01" > dac_steps.txt
echo "P 5 $&vp01 $&vp02" >> dac_steps.txt
echo "P 4 $&vp02 $&vp03" >> dac_steps.txt
echo "P 3 $&vp03 $&vp04" >> dac_steps.txt
echo "P 2 $&vp04 $&vp05" >> dac_steps.txt
echo "P 1 $&vp05 $&vp06" >> dac_steps.txt
echo "P 0 $&vp06 $&vp07" >> dac_steps.txt
echo "N 6 $&vn07 $&vn08" >> dac_steps.txt
echo "N 5 $&vn08 $&vn09" >> dac_steps.txt
echo "N 4 $&vn09 $&vn10" >> dac_steps.txt
echo "N 3 $&vn10 $&vn11" >> dac_steps.txt
echo "N 2 $&vn11 $&vn12" >> dac_steps.txt
echo "N 1 $&vn12 $&vn13" >> dac_steps.txt
echo "N 0 $&vn13 $&vn14" >> dac_steps.txt

* bit 6 settling to 0.1 LSB, from the controller edge at DP6
meas tran tdp6 when v(dp6)=vddc/2 rise=1
let band = 0.1 * (vp07 - vp00) / 127
let outside = abs(v(topp) - vp01) gt band
let late = outside * (time lt 9.9e-9) * time
let settle_msb = (vecmax(late) - tdp6) * 1e9
echo "msb_settle_ns = $&settle_msb"

* charge from VREF over the 14 steps, two conversions' worth of plate switching
meas tran qvref integ i(VREFS) from=5.9n to=61.9n
.endc

.end
