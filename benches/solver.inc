* Operating points of the whole circuit
* Plain Newton from scratch does not converge on the whole phaser, so each operating
* point goes straight to gmin stepping, which saves about a third of its time. KLU is
* left off because in a run of 64 states it stopped finding any operating point after
* state 45.
.option noopiter
