Slow bias start with long devices
=================================

Bias devices with L = 1 um loaded the loop so heavily that a fast-ramp start took about
400 ns at tt. Fix: L = 0.5 um with small gates. Found in a scratch run (schematic).
