# converter: run time with the extracted core

With the drawn ladder and comparator, each converter run simulates 663 devices
instead of 343 and took 274 to 410 s of CPU time at tt, against 93 to 98 s for
the schematic. Magic extracts every finger of a multi-finger device as a device
of its own, so each ladder switch pair becomes 24 pmos and 4 nmos devices, 336
devices for the twelve legs where the schematic has 24. The extraction also adds
679 wiring capacitors to the two cells. ladder_dc slowed in the same way, from
36 s to 260 s at tt.

The figures did not move: the eight settings still convert to their own codes at
tt, with a first valid code after 73 cycles. A full sign-off run, with 24
converter runs, therefore needs about three times the converter CPU time it
needed with the schematic core.

Runs: `ALARS_WORKERS=2 signoff sim signoff/alars.toml converter --corner tt -j 1`
and `signoff sim signoff/alars.toml ladder_dc --corner tt`, with and without
--schematic, on 2026-12-24, with other work sharing the cores.
