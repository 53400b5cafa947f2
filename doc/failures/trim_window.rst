Trim samples failed by their own end codes
==========================================

The first 40-sample trim run at tt, 40 C gave a VREF of 0 mV for some
samples and a sigma/mean of 29%.

Cause
-----

The bench applied the 430 to 570 mV window to every code. A sample whose
untrimmed VREF is low reaches 427 mV at code 0, which is what the ladder is
for, and the bench marked the whole sample as not running.

Fix
---

The kick and generator checks still hold at every code, and the VREF window
now applies to the middle code only. The sigma/mean on the same samples is
1.68%.
