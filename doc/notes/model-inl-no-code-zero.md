# model_inl: the converter never reads code 0 with a zero offset

The first model_inl runs failed at every sample with "the ramp starts at code 1, not 0".
With the ideal front end the stored offset is 0, and the controller reports raw = r + 1,
so the lowest code is 1 and the ramp has no transition to code 1. The INL routine asked
every ramp to start at code 0.

The routine now takes the converter's lowest code, and the endpoint line of model_inl
runs through the transitions to codes 2 and 1023. A pytest case converts a ramp whose
lowest code is 1, checks that it fails without the lowest code given and that a step
error of 0.3 LSB is found with it.

Run: `signoff sim signoff/alars.toml model_inl --corner tt` on 2026-12-24, before and
after the change.
