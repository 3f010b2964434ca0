# model benches: DC sweeps are slow under signoff's ngbehavior=hsa

In the first whole sign-off run with the model (run J of the README), the front end's DC
sweep took 40 to 46 s of CPU at each corner and each ladder sweep 12 to 17 s, where the
same decks took 1.5 s and 3.3 s when run alone with only num_threads=1 set. signoff's
.spiceinit sets ngbehavior=hsa, which it needs so that mismatch draws repeat, and that
setting alone made the front end's sweep 24 times slower (36.9 s against 1.5 s, run of
the deck from run J at tt, with each line of that .spiceinit set alone).

The setting is signoff's and stays. The sweeps were made cheaper instead: the front
end's sweep steps 1 mV instead of 0.5 mV, and the ladder sweep leaves out the
comparator, whose gate draws no DC current (the levels moved by 17 nV at most). A ladder
sweep of a mismatch sample then took 4.1 s of CPU in `signoff sim signoff/alars.toml
model_inl --corner tt`, with the same INL in every sample.

A bench that hands each sample's ladder to the model keeps its levels of one draw: a fit
of the 1024 levels of sample 1 at tt to a sum of ten bit weights leaves 0.032 LSB at most.
