# alars_ladder: switch fingers

## 1. Switch pair

Every leg of the ladder, the half-LSB and termination legs included, ends in the
same switch pair: a pfet_01v8_lvt of W = 144 um, L = 0.35 um to vref and an
nfet_01v8 of W = 16 um, L = 0.15 um to vss. The pair was drawn with 24 PMOS
fingers of 6 um and 4 NMOS fingers of 4 um. It is now drawn with 4 PMOS fingers
of 36 um and one NMOS finger of 16 um, with the same total width and length. The
schematic (nf, and ad, as, pd and ps for the new finger count), layout/devices.tcl
and layout/alars_layout.py were changed together, and every leg keeps the same
pair.

## 2. Run time with 24 fingers

Magic extracts every finger as a device of its own, so each pair became 28
devices and the ladder 336 switch devices where the schematic has 24. The
extracted ladder held 395 devices and 585 wiring capacitors. The converter bench
with the drawn core simulated 663 devices and took 274 to 410 s of CPU time per
run at tt, and ladder_dc took 260 s at tt (see converter: run time with the
extracted core).

## 3. Drawing

The PMOS now stands upright beside the NMOS in each 10 um slice, both centred at
one height. A met2 bar joins the NMOS drain to the two PMOS drain stripes, and the
leg node leaves the slice on met3 from that bar. The vref and vss rails (met4)
cross the switches, and the bit inverter sits above the PMOS. The slice is
14.5 um taller, so the ladder grew from 147.3 x 427.1 um (62,901 um2) to
147.3 x 441.6 um (65,037 um2).

The extracted ladder now holds 119 devices, 60 of them switch fingers, and 580
wiring capacitors. doc/alars_ladder.png was regenerated with `make pictures`.

Note that the 36 um PMOS stripes and the 16 um NMOS stripes are contacted at one
height near their middle. From the met1 sheet resistance (0.125 ohm/sq) this adds
about 1.5 ohm per switch, which the capacitance-only extraction does not see. It
is alike on both switches, so it only adds to Ron (Section 4).

## 4. On-resistance

Per-finger widths of 36 um and 16 um fall in the kit's 7 to 100 um model bin,
where 6 um and 4 um fell in the 5 to 7 um and 3 to 5 um bins. The on-resistance
of each switch is given in the following table, from a scratch ngspice deck with
the model header that signoff writes for each corner, at Vds = 1 mV with the gate
fully on (PMOS source at vref = 1.2 V and gate at 0 V, NMOS gate at vccd).

| Corner  | Ron_P 24 x 6 um | Ron_P 4 x 36 um | Ron_N 4 x 4 um | Ron_N 1 x 16 um | R/300   |
|---------|-----------------|-----------------|----------------|-----------------|---------|
| ss_cold | 49.2 ohm        | 48.1 ohm        | 47.4 ohm       | 46.0 ohm        | 147 ohm |
| tt      | 46.9 ohm        | 46.2 ohm        | 47.6 ohm       | 47.1 ohm        | 133 ohm |
| ff_hot  | 46.9 ohm        | 46.5 ohm        | 50.3 ohm       | 55.2 ohm        | 119 ohm |

Ron_P + Ron_N at ss_cold is 94.1 ohm (96.6 ohm before), under R/300. At tt Ron_N
is 2.0 % above Ron_P (1.6 % before), and the schematic comment now says "within
2 %". At ff_hot Ron_N is 10 % higher than with four fingers and 19 % above Ron_P
(7 % before). The cause is the kit's nfet_01v8 model at ff and 105 C, where
Ron x W climbs from 804 ohm um at 4 um per finger to 884 ohm um at 7 um and stays
there for wider fingers, while at tt and ss_cold it changes by less than 4 %.
ladder_dc shows this as an MSB step of -0.047 LSB at ff_hot, against -0.037 LSB
with four NMOS fingers and the ±0.3 LSB limit.

The series units carry Ron/2 with l = 350.2 um. At tt a unit of l = 350 um is
40,008 ohm and the 0.2 um adds 22.8 ohm, against Ron/2 = 23.3 ohm for the mean of
the two switches (23.6 ohm before). The trim stays at l = 350.2 um.

## 5. Ladder levels

The ladder_dc figures are given in the following table for the schematic with 24
PMOS fingers, the schematic with 4, and the extracted ladder with 4. The limits
are 0.4 to 0.6 LSB at code 0, 1022.5 to 1024.5 LSB at code 1023, ±0.3 LSB MSB step,
0.3 LSB INL and 2000 ns settling.

| Corner  | Netlist       | Code 0    | Code 1023   | MSB step   | INL       | Settling | CPU  |
|---------|---------------|-----------|-------------|------------|-----------|----------|------|
| ss_cold | schematic, 24 | 0.500 LSB | 1023.48 LSB | +0.007 LSB | 0.036 LSB | 275 ns   | 40 s |
| ss_cold | schematic, 4  | 0.500 LSB | 1023.48 LSB | +0.012 LSB | 0.035 LSB | 275 ns   | 34 s |
| ss_cold | extracted, 4  | 0.500 LSB | 1023.48 LSB | +0.012 LSB | 0.035 LSB | 298 ns   | 68 s |
| tt      | schematic, 24 | 0.500 LSB | 1023.48 LSB | -0.007 LSB | 0.040 LSB | 210 ns   | 39 s |
| tt      | schematic, 4  | 0.500 LSB | 1023.48 LSB | -0.005 LSB | 0.039 LSB | 210 ns   | 33 s |
| tt      | extracted, 4  | 0.500 LSB | 1023.48 LSB | -0.005 LSB | 0.039 LSB | 231 ns   | 69 s |
| ff_hot  | schematic, 24 | 0.500 LSB | 1023.48 LSB | -0.037 LSB | 0.047 LSB | 155 ns   | 34 s |
| ff_hot  | schematic, 4  | 0.500 LSB | 1023.48 LSB | -0.047 LSB | 0.043 LSB | 155 ns   | 35 s |
| ff_hot  | extracted, 4  | 0.500 LSB | 1023.48 LSB | -0.047 LSB | 0.043 LSB | 175 ns   | 69 s |

CPU is the user time of the whole `signoff sim` command, the extraction included.
`signoff run signoff/alars_ladder.toml` ends in SIGNOFF PASS (DRC, LVS,
extraction and ladder_inl, worst 0.043 LSB at ff_hot).

## 6. Converter with the extracted core

The converter bench now simulates 394 devices. Its figures with the extracted
ladder and comparator are given in the following table, with the CPU time of
each of the eight ngspice runs as the bench reports it.

| Corner  | Codes of the eight settings            | Eight-point error | Gain error | First code | CPU per run  | CPU, eight runs |
|---------|----------------------------------------|-------------------|------------|------------|--------------|-----------------|
| tt      | their own                              | 0 LSB             | 0 %        | 73 cycles  | 127 to 158 s | 1141 s          |
| ss_cold | their own                              | 0 LSB             | 0 %        | 73 cycles  | 151 to 184 s | 1357 s          |
| ff_hot  | 193, 284, 376, 466, 558, 649, 741, 831 | 0.656 LSB         | -0.286 %   | 73 cycles  | 146 to 161 s | 1219 s          |

At ff_hot the settings 192, 283 and 375 read one code high and 832 one code low,
within the 1.5 LSB and ±1 % limits. The schematic core gives the same
eight-point error (0.656 LSB) and gain error (-0.286 %) at ff_hot with 4 fingers
and with 24, with 193, 283, 375, 466, 558, 648, 740 and 831, so these errors do
not come from the switches or their drawing.

## 7. Runs

All runs were made on 2026-12-24, each in a build/ folder of its own:
- `make layout`, `signoff run signoff/alars_ladder.toml -j 3`,
  `signoff extract signoff/alars_ladder.toml alars_ladder` and
  `signoff run signoff/alars_comparator.toml -j 1`, which ends in SIGNOFF PASS with
  its planted fault pair_drain_crossed caught by LVS.
- `signoff sim signoff/alars.toml ladder_dc --corner C`, with and without
  --schematic, for C = ss_cold, tt and ff_hot, and with --schematic before the
  change for the schematic with 24 fingers.
- `ALARS_WORKERS=2 signoff sim signoff/alars.toml converter --corner C -j 1`
  for the same three corners, and at ff_hot with --schematic for the schematic
  with 4 fingers and, with the previous circuits/alars_ladder.sp in place and
  ALARS_WORKERS=1, with 24.
- The on-resistance deck of Section 4, in a scratch folder outside the project.

The old device and capacitor counts come from `signoff extract` on the GDS built
from the previous layout sources.
