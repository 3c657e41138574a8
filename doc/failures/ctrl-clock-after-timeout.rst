Comparator clock at the end of a forced result
==============================================

A lone edge is closed by the time-out, and the controller forces 255 or 0 without taking
decisions. ENDD cleared the time-out flop asynchronously, and the same edge clocked the
end toggle that makes busy fall. The clear is one flop delay faster than the clock, so
end_phase dropped while busy was still high, and CLKC rose for about 0.1 ns. In the edges
bench at fast (schematic, the sign-off run of commit 771c144) every forced result carried one
comparator clock about 9 ns after ARM fell, just ahead of DONE: lone START at 20.92 ns into
its period with DONE at 21.07 ns, and the same in both +-30 ns cases. The comparator then
evaluated once on floating plates that the reset had just released. It was found by the
conversion-error figure, which counted those results as conversions with incomplete
decisions. The logic bench did not see it, because it checks outputs once they have
settled.

Fix: the time-out flop is cleared by ENDD only once busy has fallen, so end_phase stays
high until busy is low and CLKC can't rise. The logic bench passes on the RTL and on the
synthesised cells, and the flow's slack is unchanged in sign (setup 0.194 ns, hold 0.250 ns,
`make flow` on the change).
