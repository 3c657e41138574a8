Switch on the mirror source kicked the bias
==========================================

The enable switch of the starved stage sat on the source side of the mirror device and
kicked vbp by 60 mV at every edge. Fix: the switch moved to the drain side. A fixed
charge-sharing step of about 0.4 V on the timing node remains and is part of t_d.
