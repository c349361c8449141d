Collector-node pole on the extracted core
=========================================

**Failed.** With the real IDAC on the collector nodes and the drawn core extracted,
the quads' common-base pole fell to 28.1 GHz at ff_hot against the 35 GHz row
(77.3 fF on col_ip). The schematic with the same IDAC gave 37.5 GHz (57.7 fF).

**Cause.** Three loads that the first cut's block bench did not see. The drawn node
adds about 17 fF of wiring, most of it the sixteen unit PCells' own emitter metal.
The 8-emitter pairs put their collector junction and substrate network on the node,
and the 15 fF neutralisation capacitors, sized for those pairs, sit on it as well.
The IDAC's complement switches add their drains and overlap.

**Fix.** Three steps, each measured on the COLLECTOR NODE section of the vm_core
block bench at ff_hot:

- 4-emitter pairs instead of 8: 6.4 fF less on the schematic node (41.1 against
  37.5 GHz, schematic).
- Neutralisation capacitors resized to the smaller pairs' base-collector
  capacitance, 2.2 um (7.6 fF) instead of 3.1 um.
- 25% more current per node (0.62 mA at tt), from a 79 uA IDAC reference: the node's
  capacitance is mostly junction and wire, so the pole rises nearly with the
  current. Supply power rises by about 1.6 mW.

With a 76 uA reference and the mended layout the CI run of commit 573cf7a gave
36.3 GHz at tt and 40.5 GHz at ff_hot but 34.95 GHz at ss_cold, so the reference went
up by another 4%. The same section then gives 36.05 GHz at ss_cold (scratch run
build/signoff/pF.sim.pole, extracted core, with the final bias). The ``collector_pole`` row judges the
whole block bench at every corner.
