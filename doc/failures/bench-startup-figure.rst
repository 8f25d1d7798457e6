Start-up figure that only counted the init samples
==================================================

What failed
-----------

The startup bench read 2.1954 us at every corner, and moving the release of rst_n moved the figure by exactly
as much. It counted from t = 0 to the first sample that converted after init, never read the bias or the
output common mode, and ended at 2.9 us, so a slower start would have ended the run before a figure.

Cause
-----

The figure was the release time plus the 16 init samples, because the stage converts from its first sample
after init at every corner.

Fix
---

The bench now runs to 5.2 us, past the specification's 5 us, and counts from the supply reaching its level.
The start is the latest of three moments: the bias current (the drop across the constant-gm resistor)
within 1% of its final value, the output common mode at the read instant within 5 mV of its final value,
and the first of the samples that all convert within 1 mV. At tt the bias settles with the supply, and the
common mode and the residue at the first sample after init, so the figure is 1.9955 us. At ss_cold the
common mode needs four more samples and the figure is 2.3956 us. Both are from the schematic. The figure
cannot fall below the release of rst_n, 300 ns after the supply, plus the 16 init samples.
