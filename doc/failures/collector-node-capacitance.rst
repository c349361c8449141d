Collector-node capacitance of unit HBT instances
================================================

**Failed.** With every quad and pair unit written as its own npn13G2 instance, the
pair collector nodes of vm_core carried more capacitance and the quad common-base
pole fell toward the 35 GHz target at ff_hot.

**Cause.** The kit's npn13G2 model puts a collector-substrate network (about 23 fF
less 1.5 fF per Nx, through 300 + 100 Nx ohm) on every instance. That network sits in
series with the collector-substrate junction of about 1.5 fF per emitter, so each
extra instance adds only a few fF where its collector lands. Only the pair
collectors sit on col_*; the quads' collectors are out_p and out_n. A rewrite with
unit pairs measured 5.8 fF more on a col node (vm_core block bench, schematic, ff_hot).

**Fix.** The pairs stay one multi-emitter device a side (now 4 emitters), so col_* carries one
substrate network each. The quad devices are written as separate single-emitter
units, because the kit draws one emitter-area deviation per instance and the 7:1
split then averages over seven units; their substrate networks land on out_p and
out_n, which the interstage transformer tunes.
