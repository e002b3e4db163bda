# Lartic design review table

The faults found in the plan (the design review of the architecture, R1..R11), the cases of
the second review of the plan (S1..S4), and the project's own findings (P1..), each with the
test or run that closes it and its status now. A status says what was run; "open" means the
closing run has not been made or did not pass.

STATUS_TABLE_PLACEHOLDER
