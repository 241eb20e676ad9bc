Design failures
===============

Each failure met while building the clock, with its cause and the fix. The run that showed it
is named where one did.

Reference copy 26% high
   At L = 2 the reference PMOS and its copy sat at very different drain voltages, and DIBL made
   the copy's current 26% higher than its ratio. Both are now L = 4.

Start-up pull-up stops ngspice at ss
   The weak pull-up of the start-up sense node was one W = 0.42 device of L = 8 to 20. That bin
   of pfet_01v8 has a negative Pclm at ss and ngspice stopped. The pull-up is now a stack of
   four L = 7.9 devices.

Tail loop through NB
   The op-amp's tail is biased from NB, which the copy PMOS sets from the loop's own output.
   That local loop has a gain near one and set the V-to-I loop's gain margin. The tail's gate
   is now filtered (1 MOhm, 1 pF), with a bypass that shorts the filter while the loop slews
   at start-up so that the clock still starts quickly.
