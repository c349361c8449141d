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

**Collector nodes.** The collector nodes fell the same way through the complement DAC
(col_qp and col_qn to -0.40 V, col_ip and col_in to -0.17 V) and stayed there. They now
have a 0.35 um NMOS each on the same powerdown signal, the size of a complement switch.
In the enable bench at tt (a scratch configuration of the committed circuit, extracted
vm_core, the cycle run) col_qp and col_qn dip to -0.23 V and col_ip and col_in to
-0.08 V when en falls, and every collector node is at vss by the end of the run. The
same run gave a settle time of 11.2 ns, 9.50 mW enabled and 0.0074 uA in power-down.
The clamps' drains load the nodes while enabled: the collector pole at ss_cold, the
corner that binds, went from 36.05 GHz to 35.94 GHz (vm_core block bench, scratch runs,
extracted core). The other corners of the cycle run were not run before CI.
