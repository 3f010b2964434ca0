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

## Switches with few fingers

The ladder switches are now drawn with 4 PMOS fingers of 36 um and one NMOS
finger of 16 um (see alars_ladder: switch fingers). The extracted ladder holds
119 devices instead of 395, 60 of them switch fingers, and 580 wiring capacitors
instead of 585. The converter bench with the extracted core now simulates 394
devices, and the CPU time of each run is given in the following table.

| Corner  | CPU per run  | CPU, eight runs | Before, per run |
|---------|--------------|-----------------|-----------------|
| tt      | 127 to 158 s | 1141 s          | 274 to 410 s    |
| ss_cold | 151 to 184 s | 1357 s          | not recorded    |
| ff_hot  | 146 to 161 s | 1219 s          | not recorded    |

The 24 converter runs of a full sign-off therefore need about 62 minutes of CPU
time, against about 38 minutes for the schematic core at 93 to 98 s per run.
ladder_dc with the extracted ladder takes 68 to 69 s of CPU time at the three
corners, extraction included, against 260 s at tt before and 33 to 35 s on the
schematic.

Runs: `ALARS_WORKERS=2 signoff sim signoff/alars.toml converter --corner C -j 1
--out build/sim_conv_C` for C = tt, ss_cold and ff_hot, and
`signoff sim signoff/alars.toml ladder_dc --corner C`, with and without
--schematic, on 2026-12-24, with other work sharing the cores.

