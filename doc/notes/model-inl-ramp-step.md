# model_inl: a ramp of eight steps a code misread the INL

model_inl took each transition from a ramp of eight steps a code through the model. A
ramp reads a transition at the first step above it, so every transition carried up to
1/8 LSB of its own error, and the figure could sit on either side of the 0.5 LSB limit
from the step alone. A ladder whose exact INL is 0.518 LSB read 0.500 and passed.

The figures now come from the exact transitions of the raw code. The search can change
its code only at a ladder level, so the code is found once between each pair of
neighbouring levels, and the transition to each code is the level that opens the first
interval reaching it. The model's ramp is kept as a check: every one of its codes must be
the code that the same search over the levels gives, after the stored offset and the
clamp, or the bench fails. The endpoint line runs through the transitions to raw codes 2
and 1023, so a stored offset other than zero no longer moves the lowest code. The CPU
time is that of the old bench, since the ramp keeps its length.

pytest cases read the 0.518 LSB ladder as 0.518 (0.500 from a ramp on the code grid),
pick the worst of two unequal levels in both orders, agree with a ramp of 0.001 LSB
steps on a ladder that is not monotonic, keep the figure when the whole ladder moves by
±0.6 LSB and the stored offset becomes ±1, and fail on a missing or garbled level, a
level outside the ramp, and a ramp code that differs from the search.

With 20 samples the INL read 0.052 to 0.398 LSB at tt, 0.064 to 0.409 at ss_cold and
0.038 to 0.383 at ff_hot, every stored offset zero. A sample took 2.4 to 6.0 s of CPU for
the ladder and 1.1 to 2.3 s for the model, and the 60 samples about 5.5 core-minutes
with signoff's own work.

Run: `build/venv/bin/python -m pytest -q tests`, and `signoff sim signoff/alars.toml
model_inl --corner tt --samples 20 -j 2` on commit e74f7c6 (ss_cold and ff_hot alike on
commit 8520d4f), timed with /usr/bin/time.
