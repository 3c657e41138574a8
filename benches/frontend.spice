TexDeadTimeTDC front-end bench: PFD, switches and resistors, array, drivers, comparator as load

.param vdd=1.8 vref=1.2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/tdc_pfd.spice
.include ../spice/tdc_rcsw.spice
.include ../spice/tdc_carray.spice
.include ../spice/tdc_dacdrv.spice
.include ../spice/tdc_comp.spice

* one sample per transient
* k picks one of 16 delays evenly spaced over +-0.95 of full scale. A positive delay
* (STOP later) leaves TOPN lower, so the bottom plates of side N are raised.
.param k=0 fs=1n rng=0
.param frac={-0.95 + k*1.9/15}
.param dt={frac*fs}
.param lowp={dt < 0} lown={dt > 0}
.param t0=4.5n
.param tstart={t0 + max(0, -dt)} tstop={t0 + max(0, dt)}
.param thold={t0 + fs + 1.5n}
.param traise={thold + 0.5n} tstep={thold + 4n}
.param tback={thold + 4.5n}
* bottom plates return before RSTTOP, which then holds for two delay-cell periods at tt
.param treset=5n
.param trston={tback + 1n} trstoff={tback + 1n + treset}
.param tarm={trstoff + 0.5n} tarmoff={t0 + fs + 1n}
.csparam thold={thold} tstep={tstep} tresidue={trstoff + 1n} tfinal={trstoff + 1.5n}

* supply through the package: 0.5 ohm, 1 nH, 100 pF on the die
VSUP supin 0 {vdd}
RSUP supin sup1 0.5
LSUP sup1 vddd 1n
CDIE vddd 0 100p

* reference source, 10 ohm and 1 nH unless set with --at ref_ohm=R --at ref_nh=L
.param ref_ohm=10 ref_nh=1
VREFS refin 0 {vref}
RREF refin ref1 {ref_ohm}
LREF ref1 vrefd {ref_nh*1e-9}

* inputs from 50 ohm with 50 ps edges
VSTART starts 0 PWL(0 0 {tstart} 0 {tstart + 50p} {vdd})
RSTART starts start 50
VSTOP stops 0 PWL(0 0 {tstop} 0 {tstop + 50p} {vdd})
RSTOP stops stop 50

* controller outputs through kit cells, as the controller drives them
* Each run starts as the converter leaves its reset: RSTTOP on until 2 ns, then ARM rises,
* which also clears whatever state the operating point left in the SAMPLED latch.
VARM arms 0 PWL(0 0 2.5n 0 2.55n {vdd} {tarmoff} {vdd} {tarmoff + 50p} 0 {tarm} 0 {tarm + 50p} {vdd})
VRST rsts 0 PWL(0 {vdd} 2n {vdd} 2.05n 0 {trston} 0 {trston + 50p} {vdd} {trstoff} {vdd} {trstoff + 50p} 0)
VRNG rngs 0 {rng*vdd}
VCLKC clkcs 0 0
VBP bps 0 PWL(0 0 {traise} 0 {traise + 50p} {lowp*vdd} {tback} {lowp*vdd} {tback + 50p} 0)
VBN bns 0 PWL(0 0 {traise} 0 {traise + 50p} {lown*vdd} {tback} {lown*vdd} {tback + 50p} 0)
XBARM arms 0 0 vddd vddd arm sky130_fd_sc_hd__buf_2
XBRST rsts 0 0 vddd vddd rsttop sky130_fd_sc_hd__buf_2
XBRNG rngs 0 0 vddd vddd range_q sky130_fd_sc_hd__buf_2
XBCLKC clkcs 0 0 vddd vddd clkc sky130_fd_sc_hd__buf_2
XBP6 bps 0 0 vddd vddd dp6 sky130_fd_sc_hd__buf_2
XBP5 bps 0 0 vddd vddd dp5 sky130_fd_sc_hd__buf_2
XBP4 bps 0 0 vddd vddd dp4 sky130_fd_sc_hd__buf_2
XBP3 bps 0 0 vddd vddd dp3 sky130_fd_sc_hd__buf_2
XBP2 bps 0 0 vddd vddd dp2 sky130_fd_sc_hd__buf_2
XBP1 bps 0 0 vddd vddd dp1 sky130_fd_sc_hd__buf_2
XBP0 bps 0 0 vddd vddd dp0 sky130_fd_sc_hd__buf_2
XBN6 bns 0 0 vddd vddd dn6 sky130_fd_sc_hd__buf_2
XBN5 bns 0 0 vddd vddd dn5 sky130_fd_sc_hd__buf_2
XBN4 bns 0 0 vddd vddd dn4 sky130_fd_sc_hd__buf_2
XBN3 bns 0 0 vddd vddd dn3 sky130_fd_sc_hd__buf_2
XBN2 bns 0 0 vddd vddd dn2 sky130_fd_sc_hd__buf_2
XBN1 bns 0 0 vddd vddd dn1 sky130_fd_sc_hd__buf_2
XBN0 bns 0 0 vddd vddd dn0 sky130_fd_sc_hd__buf_2

* front end
XPFD start stop arm up dn ph sampled vddf vddd 0 tdc_pfd
XRCSW vrefd up dn range_q rsttop topp topn vddf 0 tdc_rcsw
XARRAY topp topn bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 tdc_carray
XDRV dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vrefd vddd 0 tdc_dacdrv
XCOMP topp topn clkc vddd outp outn valid vddd 0 tdc_comp

* next stages of PH, SAMPLED and the comparator outputs, one gate each
XLPH ph 0 0 vddd vddd ph_load sky130_fd_sc_hd__inv_1
XLSAMPLED sampled 0 0 vddd vddd sampled_load sky130_fd_sc_hd__inv_1
XLOUTP outp 0 0 vddd vddd outp_load sky130_fd_sc_hd__inv_1
XLOUTN outn 0 0 vddd vddd outn_load sky130_fd_sc_hd__inv_1
XLVALID valid 0 0 vddd vddd valid_load sky130_fd_sc_hd__inv_1

* estimated wire loads, as in the top level
CWTOPP topp 0 10f
CWTOPN topn 0 10f
CWUP up 0 10f
CWDN dn 0 10f
CWPH ph 0 5f
CWSAMPLED sampled 0 10f
CWARM arm 0 10f
CWRSTTOP rsttop 0 15f
CWRANGEQ range_q 0 10f
CWCLKC clkc 0 10f
CWBP6 bp6 0 20f
CWBN6 bn6 0 20f
CWBP5 bp5 0 10f
CWBN5 bn5 0 10f
CWBP4 bp4 0 5f
CWBN4 bn4 0 5f
CWBP3 bp3 0 3f
CWBN3 bn3 0 3f
CWBP2 bp2 0 2f
CWBN2 bn2 0 2f
CWBP1 bp1 0 2f
CWBN1 bn1 0 2f
CWBP0 bp0 0 2f
CWBN0 bn0 0 2f

.control
set num_threads=1
shell rm -f frontend_samples.txt
save v(topp) v(topn) v(vrefd) v(vddf) v(xrcsw.rst)
save v(xrcsw.rpf) v(xrcsw.rnf) v(xrcsw.rpc) v(xrcsw.rnc)
save v(xrcsw.pfg) v(xrcsw.nfg) v(xrcsw.pcg) v(xrcsw.ncg)

* One line per sample: range (0 fine, 1 coarse), delay index, delay (s), both plates
* and VREF at the hold time, both plates after the lower side's bottom plates rose,
* both plates 1 ns before the next sample, switch share (%), lagging switch on-time
* at 0.6 V on its gate (s), 20-80% rise of the reset switch gates (s).
foreach range 0 1
  alterparam rng=$range
  alterparam fs={1n + $range * 3n}
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam k=$k
    reset
    tran 10p $&tfinal 0 20p
    let dtv = (-0.95 + $k * 1.9 / 15) * (1e-9 + $range * 3e-9)
    meas tran holdp find v(topp) at=$&thold
    meas tran holdn find v(topn) at=$&thold
    meas tran holdref find v(vrefd) at=$&thold
    meas tran stepp find v(topp) at=$&tstep
    meas tran stepn find v(topn) at=$&tstep
    meas tran residp find v(topp) at=$&tresidue
    meas tran residn find v(topn) at=$&tresidue

    * the selected range's switch gates and drops
    let gatep = (1 - $range) * v(xrcsw.pfg) + $range * v(xrcsw.pcg)
    let gaten = (1 - $range) * v(xrcsw.nfg) + $range * v(xrcsw.ncg)
    let dropp = v(vrefd) - ((1 - $range) * v(xrcsw.rpf) + $range * v(xrcsw.rpc))
    let dropn = v(vrefd) - ((1 - $range) * v(xrcsw.rnf) + $range * v(xrcsw.rnc))

    * switch share from 0.3 ns after the gate is fully down, plate below 0.7 V
    meas tran gatepdown when gatep=0.05 fall=1
    meas tran gatendown when gaten=0.05 fall=1
    let onp = (gatep lt 0.05) * (v(topp) lt 0.7) * (time gt gatepdown + 0.3e-9)
    let onn = (gaten lt 0.05) * (v(topn) lt 0.7) * (time gt gatendown + 0.3e-9)
    let sharep = onp * dropp / (v(vrefd) - v(topp))
    let sharen = onn * dropn / (v(vrefd) - v(topn))
    let share = 100 * max(vecmax(sharep), vecmax(sharen))

    * on-time of the lagging switch
    if dtv > 0
      let lagging = gaten
    else
      let lagging = gatep
    end
    meas tran lagon when lagging=0.6 fall=1
    meas tran lagoff when lagging=0.6 rise=1
    let trstgate = lagoff - lagon

    * reset gate edge, once RSTTOP asserts after the bottom plates
    meas tran rstsupply find v(vddf) at=$&thold
    let rstlow = 0.2 * rstsupply
    let rsthigh = 0.8 * rstsupply
    meas tran rstrise20 when v(xrcsw.rst)=$&rstlow rise=1
    meas tran rstrise80 when v(xrcsw.rst)=$&rsthigh rise=1
    let rstedge = rstrise80 - rstrise20

    echo "$range $k $&dtv $&holdp $&holdn $&holdref $&stepp $&stepn $&residp $&residn $&share $&trstgate $&rstedge" >> frontend_samples.txt
  end
end
.endc

.end
