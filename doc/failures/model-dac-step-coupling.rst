Model's DAC step high by the plate coupling
===========================================

With the front end's residual in the model, its held differences at tt still came out about
0.4 code smaller than the transistors' at both ends of the fine range (-94.39 against
-94.71 codes at -950 ps, +94.61 against +94.99 at +950 ps), while the held differences in
volts agreed within 0.15%. The model's DAC step was 3.687 mV and the whole converter's 3.670
mV (model bench at tt on commit 2f99aca, against the fine bench of a sign-off run of commit
771c144 at tt, schematic with the extracted array; the agreement bench at tt on commit
76f9aea read the same transistor figures again). A step 0.47% high reads a held
difference of 95 codes about 0.45 code short, and the model read one code high at four
negative delays and one code low at two positive ones.

The model took its step from the rise of the lower plate alone when the front-end deck
raised that side's 127 units. The two top plates couple through the array (13.9 fF
extracted), so the other plate, which floats, rises by about 0.5% of that step as well. The
SAR decides on the difference, and the whole converter's step fitted from its decisions is
the step of the difference.

Fix: the model's step is the rise of the lower plate less that of the other one, from the
same front-end samples (3.669 mV at tt, within 0.03% of the whole converter's). C_T/C_u in
the model's parameters is VREF over that step, so it counts the coupling. The front-end
bench's own figures (ratio, M and the codes at full scale in the map constant note) still
use the lower plate alone and read about 0.5% low in C_T/C_u and M.
