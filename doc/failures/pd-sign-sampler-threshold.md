# Wrong-sign steps at the sampler's own threshold

With the pump's extra charge made a fixed charge of about 30 ps of pump current a cycle, larger
than the pump's own offset, the net charge changes sign where the sampler turns. At a step of
-2 ps the pulses give only 2 ps of pump current against it, so the step reads right only if the
sampler already reads early there, and at +2 ps only if it reads late. pd_sign can be 0 only when
the sampler's decision point lies within plus and minus 2 ps at every corner.

Scratch runs of the detector bench's circuit (build/scratch/pg.py, vc 0.9 V, errors -20 to +20
ps) put the decision point between -4 and -2 ps at ss, between -2 and 0 ps at tt and between 0 and
+2 ps at ff, at 151 uA of ipump (25 uA of pump current) and at 407 uA at ss. So the ss curve has
one wrong-sign step at -2 ps at each current, and tt and ff have none. The pump's own offset is no
longer the cause: at ss and 25 uA the two sides' fits cross zero 11 ps apart from the threshold,
well inside the extra charge of 36 ps.

The sampler's decision point moves by about 4 to 5 ps from ss to ff (doc/loop.md, Detector), so a
plain shift of it cannot put every corner inside the 4 ps window. It needs a sampler whose
decision point spreads less over the corners. Not done yet.

The spread was cut by a minimum pass gate for ckb and a larger master keeper inverter, which put
the decision point at +0.4, -0.6 and +1.1 ps at tt, ss and ff (failures/pd-sampler-corner-spread.md),
and pd_sign then read 0 at every corner (b_pdcp_tt, b_pdcp_ss, b_pdcp_ff).
