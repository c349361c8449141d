* Operating points from seeds
* The seed elements (seeds/phaser.inc, seeds/vm_core.inc) hold every learned node near
* its target while gmin is stepped, so gmin can fall by 1e4 a step instead of 3: about
* 70 Newton iterations a state instead of 310. Without seeds this setting takes about
* 470, so a bench that includes it must include its hierarchy's seeds too.
.option noopiter gminfactor=1e4
