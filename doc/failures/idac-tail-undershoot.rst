IDAC tails below vss after power-down entry
===========================================

**Failed.** After en falls the tails went to -0.41 V (tail_i) and -0.31 V (tail_q) at
tt and were still at -0.32 V 57 ns later, which forward-biases the drain junctions of
every steering switch (a shortened copy of the enable bench with only its wake and
sleep cycle, schematic, no tone, run build/signoff/newton.en_tt).

**Cause.** Once the sinks stop and the bases are low, nothing holds the tails. When
vcasc falls from 0.9 V to vss, the overlap capacitance of the steering switches (up to
128 um wide) pulls the floating tails down by the same step.

**Fix.** A 4 um NMOS on each tail, driven by the same powerdown signal that grounds
vcasc, holds the tails at vss. In the same run the lowest tail voltage after en falls is
now -0.096 V (tail_i) and -0.048 V (tail_q), and both tails are at vss from 30 ns on.
The clamps are off whenever en is high.

**Still open.** The collector nodes fall the same way through the complement DAC
(col_qp and col_qn to -0.40 V, col_ip and col_in to -0.17 V) and stay there. A clamp on
them would add capacitance to the quads' collector pole, so none was added. Only tt was
run.
