Mirror ratio lost to narrow-width effects
========================================

A single W = 3 um PMOS meant as three times a W = 1 um device gave about 1.8 times the
current, because the narrow device's threshold differs. Fix: unit devices, each on its
own line. Found in a scratch run (schematic).
