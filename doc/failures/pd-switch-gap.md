# Pump source cut off between switch edges

In the first pdcp run at tt (through a scratch configuration), the charge per
cycle was -2.7 fC at zero phase error, the same as about 70 ps of error. The slope was right
(0.039 fC/ps, one pump current per ps) and the curve was monotonic, so only the offset was wrong.

The vc switch and the dummy switch of each side were driven by one signal and its inverse. On
the up side the dummy switch closed one inverter delay after the vc switch opened, and on the dn
side the dummy switch opened one inverter delay before the vc switch closed. For those delays
the source node had no path, so it charged away from vc and dumped that charge into vc at the
next edge. The up side lost charge and the dn side gained it.

The fix is in pulse_gen. Each vc switch now closes on the pulse and opens on a copy delayed by
two stages, and the dummy switch follows the copy delayed by one stage less, so it opens only
inside the vc switch window. With this change the offset fell to -0.16 fC in the scratch probe
at tt.
