NPN followers in the bias cell
==============================

**Failed.** NPN emitter followers for the base rails saw more than 1.5 V of
collector-emitter voltage in power-down and wake-up, and a vg follower would have
needed its base above vdd.

**Fix.** Isolated NMOS followers (bulk to source) for vb, vqh and vql, and a
two-transistor flipped voltage follower for vg. The vg loop is a feedback circuit,
so the bias block bench shows its start-up and its response to a load kick at every
corner.
