Run time
========

We measured the run time once, in the whole run that ``.ci/run`` made on a clean clone on
2026-12-22 (8 cores). ``signoff run signoff/tripler.toml`` took 9 min 55 s of wall time and
65 CPU-minutes. The 30 minute aim is met, so no step or settling time was shortened.

Each ngspice run has one thread, so a bench's wall time at one corner is its CPU time. The
times below are at tt, from the first to the last file that the bench wrote in its run
folder (build/signoff/tripler/spec/BENCH/tt).

=========  ====================================================  ===========
bench      simulated                                             time at tt
=========  ====================================================  ===========
function   35 ns                                                 16 s
main       134 ns of trim, then 3 captures of 25 ns plus 16      106 s
           periods, and S11
trim       134 ns of trim, then 16 codes of 25 ns plus 16        287 s
           periods (651 ns in all)
pm         134 ns of trim, 75 ns of phase modulation, .noise     97 s
startup    150 ns                                                65 s
stability  two .ac sweeps                                        under 1 s
=========  ====================================================  ===========

The transistor-level tripler runs at about 0.45 CPU-s per simulated ns. The main bench
also runs 10 mismatch samples at tt, about 106 s each. The trim bench is the longest run
and sets the wall time of the corners, which signoff runs side by side.
