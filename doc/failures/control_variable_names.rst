Device names built from control variables
=========================================

The first headroom deck with the ACM V_DSsat (bench headroom, slow,
schematic) stopped with "no such device or model name
m.xdut.nfet_01v8_lvt" for every device, and then with V_DS readings of a few
microvolts once the device part was mended.

Cause
-----

The deck loops over device names and builds each probe as
``@m.xdut.$device.msky130_fd_pr__$model[vds]``. ngspice reads the dot and
the letters after ``$device`` as part of the variable's name, which is
empty, and it reads ``$model[vds]`` as an index into the variable
``model``. Both probes named something other than the device.

Fix
---

Each variable in a probe is written in braces,
``@m.xdut.{$device}.msky130_fd_pr__{$model}[vds]``. The deck also counts
the devices it has read, and prints a failing margin unless all 16 were
read, since ngspice's errors inside a ``foreach`` leave the loop's least
margin at its starting value of 10 V.
