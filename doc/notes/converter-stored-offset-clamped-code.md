# converter: stored offset read as raw less code

The converter bench printed the stored offset as the raw code less the calibrated code.
That holds only while the code is not clamped. A raw code of 30 with a stored offset of
+40 gives code 0, and the bench would have printed +30. The same happens at 1023.

The bench now takes the stored offset from the four calibration codes by the
controller's rule, round(sum/4) - 512 with halves rounded up and the result clamped to
64 LSB. It checks that offset against raw less code wherever the code is not clamped,
and fails on a disagreement. No run so far has met a clamped code, so this was found by
reading the bench, and the pytest cases of the rule cover both clamps.
