Polyphase poles at the corners
==============================

**Failed.** With poles at 26.5 and 31.8 GHz, the I/Q phase error of the polyphase
filter reached 3.1 deg at ff_hot and 25 GHz while ss_cold stayed small (vm_core block
bench, schematic).

**Cause.** The RC product moves about 21% each way between the corners, and a
two-stage filter has a floor of about 2.7 deg of I/Q error against that spread.

**Fix.** Both poles were lowered by 4% (25.8 and 30.6 GHz), which balances the two
corners at 2.6 deg (ff_hot, 25 GHz) and 2.1 deg (ss_cold, 31 GHz). A third stage
would be needed to go lower.
