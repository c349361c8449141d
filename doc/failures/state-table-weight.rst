State table weight
==================

**Failed.** The first table fitted to the simulated path responses predicted 1.3 deg rms
phase error, worse than the ideal table.

**Cause.** The greedy selection with one fixed weight between phase and gain error
landed on a poor set of states; the result is not monotonic in the weight.

**Fix.** tools/make_state_table.py tries six weights and keeps the table with the lowest
worst-frequency phase error whose rms gain error stays within 0.45 dB (weight 1,
predicted 0.45 deg and 0.41 dB).
