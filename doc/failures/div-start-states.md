# Divider bench: forced start states were not applied

In benches/divider.sp at tt, the printed node values at t = 0 of start-state cases 1 to 4
showed q2, q3 and b1 at 0 V in every case, so four of the six "start states" were the same state.

ngspice's `alterparam` with several name=value pairs on one line applied only the
first pair. A first attempt with `uic` gave meaningless t = 0 values (q1 at 2.8 V) instead.

The bench now uses one `alterparam` per line and forces the states by `.ic` at the operating point
(no uic). It echoes the four node values at t = 0 for each case so a state that did not take
is visible.
