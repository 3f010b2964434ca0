# alars_sample_hold: output-stage noise at vsh

After the bias filter, the buffer's share at vsh was still 0.19 LSB rms at tt. Most of it
came from the output devices xn6 and xp7, whose current noise sees the small wire and
comparator load above the loop's crossover, so it integrates like kT/C of about 60 fF.

The buffer now drives vsh through 20 kohm of poly into 2 pF of MIM (corner near 4 MHz).
The loop closes at the op-amp output, ahead of the filter, so the filter costs no phase
margin, and buffer_loop opens the loop there with the filter as part of the load. The
capacitor also takes the comparator's kick. The buffer's share at vsh fell to 0.06 LSB at
tt and 0.07 LSB at ff_hot, of which the filter's own kT/C is 0.04 LSB.

Run: `signoff sim signoff/alars.toml noise` and `buffer_loop` at tt and ff_hot on
2026-12-24, before and after the filter.
