ARM back before the top plates were reset after a short RST_N pulse
===================================================================

RST_N held ARM low and RSTTOP high only while it was low, so its release raised ARM at
once. A pulse shorter than about three delay-cell periods therefore gave the top plates
less than the two periods of reset that every conversion gets, and a START could reach
the PFD while the reset switches were still on. The logic bench (Icarus, RTL with seed 1,
4,000 conversions) counted about 150 failing checks of this kind. One was a pulse from
4800.700 ns to 4801.658 ns in the middle of a conversion, after which RSTTOP was high for
0.96 ns and ARM rose with the release.

Fix: RST_N low now also empties the end-phase delay cells (ENDIN low), and its release
runs the end of a conversion from the start. A register set by RST_N and cleared by ENDD
holds ARM low and ENDIN high until then, so RSTTOP is on for two periods after ENDA and
RANGE is loaded before ARM rises, whatever the pulse length. The converter is armed about
three delay-cell periods after the release (about 10 ns at slow), so the edges bench now
repeats its 0.5 ns sample 17 ns after the pulse rather than 5 ns. The logic bench reads no
failure of this kind on the RTL or on the synthesised cells.
