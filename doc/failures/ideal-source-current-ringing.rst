Ringing current in the turn-on bench
====================================

The first runs of the turn-on bench on the extracted core read a UP turn-on of 80.6 ns at tt, with the current into OUT 2.6 uA below the cascode's own drain current 10 ns after the edge and the gap decaying over 100 ns.
No device or capacitor at OUT could carry that current.
The current of the ideal source that holds OUT is a solution variable that the step control does not check, and with the trapezoidal rule the capacitive currents at OUT ring after every edge.
At reltol 1e-3 (the default) and 1e-5 the error stayed, at 1e-6 it was gone, and so was the creep (UP 5.8 ns, the same circuit).
The bench now runs Gear integration at reltol 1e-4, which agrees with the trapezoidal run at 1e-6 within 0.3 % on every turn-on and deficit figure and takes 27 s a corner.
The lock bench, which integrates the same kind of current for its lock point, runs Gear integration too.
Several sizing decisions of the first development runs had been made on the ringing figures, and they were repeated with the new settings before anything was kept.
