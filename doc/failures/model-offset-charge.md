# Offset charge measured at one pump current

The detector deck first walked the phase error at band 0 and vc 0.9 V only, where the pump carries
about 93 uA, and the model used the charge it found beyond the pulses (2.6 fC a cycle at tt) at
every band. In the tt model bench (run model_tt2) that fixed charge outweighed the steered current
of band 5 at 250 MHz (1.3 fC a cycle at 30 uA), and every cold start at 250 MHz settled 21 ps early.

A second walk at band 7 and vc 0.7 V (19 uA) gave 1.1 fC, so the charge falls with the current.
The deck now walks both points, and the model takes the offset charge and the pulse gains
straight in the mean pulse current between them. The next tt run locked every cold start from
250 to 500 MHz.
