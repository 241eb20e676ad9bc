"""Design constants that more than one script reads."""

# Net discharge current over the charge current: the twin sinks (N + 1) I_ch
N_DISCHARGE = 4
