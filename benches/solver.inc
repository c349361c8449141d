* Operating points of the whole circuit
* Plain Newton from scratch does not converge on the whole phaser, so each operating
* point goes straight to dynamic gmin stepping (noopiter). Stepping gmin down by 3
* instead of 10 takes about 310 Newton iterations a state instead of 500, with the phase
* bench's figures unchanged (see the operating-point note in doc/failures). KLU is left
* off because in a run of 64 states it stopped finding any operating point after state 45.
.option noopiter gminfactor=3
