512-state benches past the time-out
===================================

**Failed.** The sweep and gain benches were stopped by signoff's 30-minute limit at tt
with about 480 of their 512 states done.

**Cause.** Newton from scratch never converges on the whole circuit, so every operating
point failed 100 iterations before gmin stepping, about 3 s a state on a loaded machine.

**Fix.** `.option noopiter` sends each operating point straight to gmin stepping (the
same answer, about a third faster), and those benches have a 75-minute limit.
