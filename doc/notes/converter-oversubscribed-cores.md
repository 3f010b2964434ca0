# converter: CPU time grew with oversubscribed cores

In run J of the README, with the model benches added, CI took 231 core-minutes against
about 165 before them. The converter's runs took up to 250 to 265 s of CPU each, against
166 to 172 s in run G and 183 s when the converter at tt ran alone, and the machine's load
stood near 30 on 8 cores. signoff runs its benches side by side on every core, and the
converter, the model and the chain benches each started one simulation for every core on
top of that.

Each command bench then ran at most ALARS_WORKERS simulations at a time, 2 unless set,
and the converter's model blocks share its pool with the eight settings. Since the fourth
release the number is a third of the cores that the process may use, at least one, with
ALARS_WORKERS as an override (the note "converter: what a chain run's CPU time is spent
on").
