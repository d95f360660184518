Run time
========

The run time is measured in every whole run that ``.ci/run`` makes on a clean clone, with
GNU time around it and around each configuration (``make signoff`` writes build/logs/NAME.time).
The budget is 24 minutes and 150 CPU-minutes for the whole run on 8 cores, every
configuration and every planted fault, with at most eight simulations at once, so that a
machine a fifth slower stays within 30 minutes.

The devices' whole capacitance
------------------------------

The clean-clone run at commit 5a732d6 on 2026-12-24 (8 cores, an empty HOME, nothing else
running) took 22 min 12 s of wall time and 142.9 CPU-minutes (141.7 user, 1.3 system), within
the 24 minutes and 150 CPU-minutes, with every merged device at ``pre_layout=1``. The
tripler's configuration ran on five cores and then the drawn blocks' configurations one
after another on the same five, beside the differential mode's on three; the differential
mode's ended last. The verdicts: every block's configuration and the core's SIGNOFF PASS, the
tripler's and the differential mode's SIGNOFF OPEN, four planted faults caught, 192 tests
passed and 4 listed misses.

========================  ============  =============  ==========================================
configuration, 5a732d6    wall time     CPU-minutes    what
========================  ============  =============  ==========================================
tripler                   18 min 57 s   70.1           spec 787 s, its two faults 349 s
tripler_diff              21 min 8 s    62.7           spec 1267 s, on three cores
tripler_input             23 s          1.4            DRC, LVS, extraction, ``function`` at five
                                                       corners, the R2-to-VDD fault
tripler_bias              20 s          1.2
tripler_core              26 s          1.4            the same, and the crossed-gates fault
tripler_core_passives     19 s          1.2
tripler_hpf               21 s          1.3
tripler_buffer            20 s          1.2
tripler_decap             24 s          1.5
========================  ============  =============  ==========================================

A second clean-clone run, at commit 09445c5 on 2026-12-24 (changes since 5a732d6: records,
the datasheet's and the sweeps' scripts and the model sweeps' records; nothing that CI
simulates), took 21 min 15 s and 134.5 CPU-minutes (133.3 user, 1.2 system), nothing else
running, with the same verdicts and the same results table.

========================  ============  =============  ==========================================
configuration, 09445c5    wall time     CPU-minutes    what
========================  ============  =============  ==========================================
tripler                   17 min 53 s   63.3           spec 699 s, its two faults 373 s
tripler_diff              20 min 27 s   60.5           spec 1226 s, on three cores
tripler_input             27 s          1.5
tripler_bias              24 s          1.3
tripler_core              32 s          1.6
tripler_core_passives     22 s          1.3
tripler_hpf               20 s          1.3
tripler_buffer            21 s          1.3
tripler_decap             25 s          1.6
========================  ============  =============  ==========================================

A third clean-clone run, at commit 930105a on 2026-12-24 (changes since 09445c5: one
constant for the 4 ps step in place of three, the same decks; the pending list's reasons;
records), took 21 min 48 s and 141.8 CPU-minutes (140.5 user, 1.2 system), nothing else
running, with the same verdicts and the same results table; its last signoff line reads
``SIGNOFF OPEN tripler (not signed off): 2 passed; open: spec``.

========================  ============  =============  ==========================================
configuration, 930105a    wall time     CPU-minutes    what
========================  ============  =============  ==========================================
tripler                   18 min 55 s   70.2           spec 809 s, its two faults 325 s
tripler_diff              20 min 59 s   62.4           spec 1258 s, on three cores
tripler_input             24 s          1.3
tripler_bias              20 s          1.2
tripler_core              22 s          1.3
tripler_core_passives     18 s          1.1
tripler_hpf               19 s          1.2
tripler_buffer            18 s          1.1
tripler_decap             21 s          1.3
========================  ============  =============  ==========================================

The benches' run folders of the first run, from the first to the last file of each, summed over
corners and samples (wall time, eight simulations at once): in the tripler's configuration
main 1496 s (5 corners, 10 samples and slow-hot), model 626 s, trim 595 s, pm 433 s, startup
317 s, function 73 s, stability 5 s; in the differential mode's main 1596 s (5 corners and 10
samples), imbalance 911 s, trim 477 s, pm 408 s, startup 208 s, code_step 110 s, function 54 s.
The model bench runs again at every corner under its planted fault, two corners at a time,
which makes the tripler's last 349 s.

On the way there, three whole runs of ``make signoff`` in the work tree on this machine with
the devices' whole capacitance and the re-centred chain, at most eight simulations at once,
took 46 min 14 s and 290.4 CPU-minutes (every capture at 2 ps, the trim's procedure at 3 ps),
31 min 10 s and 181.2 CPU-minutes (3 ps and the procedure at 4 ps, with 15 ns and a 3 ns hold,
8-period captures in main) and 25 min 15 s and 159.3 CPU-minutes (the levers below but the
last changes to the trim bench's reference, the sideband and start-up benches and the
differential top's procedure and captures). This machine runs the same
decks slower than the one that made the records below: a block's configuration took 3.6
CPU-minutes in the first of those runs against 1.4 to 1.8 there, and the differential mode's
101.5 against 62.5, with cheaper procedures. Per configuration, in the second (development
runs shared the machine for its first 12 minutes):

========================  ============  =============  ==========================================
configuration             wall time     CPU-minutes    what
========================  ============  =============  ==========================================
tripler                   26 min 35 s   97.3           spec 1225 s, its two faults 368 s
tripler_diff              26 min 31 s   73.2           spec, on three cores
each drawn block          29 to 51 s    1.2 to 1.7     DRC, LVS, extraction, function at 5 corners
========================  ============  =============  ==========================================

The levers, each checked against the figures it moves (failure notes, Run time):

- The captures' maximum step is 3 ps in place of 2 ps, 43% less time. At tt, 2.2 GHz, the
  harmonics at RFOUT read +0.02 (H1), -0.06 (H3) and -0.15 dB (H5) against 2 ps, so the
  third harmonic's leads over H1 and H2 read 0.05 to 0.08 dB low, on the safe side of
  every row that holds them.
- What compares tones of one capture steps 4 ps: the procedure's own capture, the trim
  bench's reference (so that both compare the codes alike), the sideband bench and the
  start-up bench. At 4 ps the procedure's scores sit about 0.1 dB under 3 ps, every code
  alike within 0.03 dB.
- The procedure captures 2 periods a code in simulation, and in the single-ended top leads
  in 15 ns and holds each code 3 ns; its scores at the five corners lie within 0.05 dB of 4
  periods after 25 and 5 ns, and it picks the same code at four corners (7 in place of 8 at
  sf_hot, 0.05 dB apart). The differential top keeps 25 ns and 5 ns. The trim bench judges
  every pick against its reference.
- The main bench captures 8 periods, after 10 ns in the single-ended top (the harmonics
  within 0.04 dB of their level at 55 ns by then, tt at 2.4 GHz and ss_cold at 1.9 GHz) and
  after 25 ns in the differential one, where near its cut's null H1 moved 0.21 dB between the
  halves after 15 ns. The sideband bench leads in 15 ns, the function deck 20 periods, and
  the start-up bench runs 100 ns, twice the slowest start-up.
- The trim bench's reference dwells 5 ns a code in place of 10 ns and captures 4 periods.
- A mismatch sample computes only the spectrum that its rows read.
- The model's driver fit filters its lags in one pass (scipy's lfilter, the same
  recursion), 83 s of CPU a corner down to 3 s, with the same cards.

The differential-input mode
---------------------------

The clean-clone run at commit a9c9db9 on 2026-12-24 (8 cores, an empty HOME, nothing else
running) took 22 min 19 s of wall time and 161.0 CPU-minutes (159.3 user, 1.7 system):
within the 25-minute aim and the 170 CPU-minute budget. The differential mode's configuration
runs beside the tripler's on four cores and ends last; it took 61.1 CPU-minutes against its
budget of 50 (``diff_ci_budget`` on the pending list). Its benches in that run, from the
first to the last file of each run folder (wall time, the machine shared with the tripler's
configuration): main 318 to 494 s a corner (the procedure, three 16-period captures, both
pins' return losses), trim 156 to 214 s, each imbalance bench 50 to 94 s, pm 111 to 124 s,
startup 47 to 66 s, function 25 to 30 s, code_step 37 and 38 s; main's mismatch samples 137
to 309 s each.

========================  ============  =============  ==========================================
configuration, a9c9db9    wall time     CPU-minutes    what
========================  ============  =============  ==========================================
tripler                   21 min 15 s   88.6           spec 1044 s, its two faults 230 s
tripler_diff              21 min 54 s   61.1           spec 1314 s, on four cores
tripler_input             1 min 49 s    1.7
tripler_bias              1 min 40 s    1.7
tripler_core              1 min 41 s    1.8
tripler_core_passives     1 min 25 s    1.5
tripler_hpf               1 min 17 s    1.4
tripler_buffer            1 min 23 s    1.4
tripler_decap             1 min 32 s    1.5
========================  ============  =============  ==========================================

A second clean-clone run, at commit 25fd472 on 2026-12-24 (changes since a9c9db9: documents,
the pending list's reasons, one shared --top option for the benches, and a comment in the
core's netlist), took 22 min 32 s and 163.4 CPU-minutes (161.7 user, 1.7 system), nothing else
running, with the same verdicts and the same results tables in both configurations; the
differential mode's configuration took 62.5 CPU-minutes against its 50.

========================  ============  =============  ==========================================
configuration, 25fd472    wall time     CPU-minutes    what
========================  ============  =============  ==========================================
tripler                   21 min 45 s   89.8           spec 1045 s, its two faults 260 s
tripler_diff              22 min 13 s   62.5           spec 1333 s, on four cores
tripler_input             1 min 31 s    1.5
tripler_bias              1 min 31 s    1.6
tripler_core              1 min 45 s    1.7
tripler_core_passives     1 min 23 s    1.4
tripler_hpf               1 min 27 s    1.5
tripler_buffer            1 min 26 s    1.4
tripler_decap             1 min 25 s    1.4
========================  ============  =============  ==========================================

The procedure on a tester and the model over its grid
-----------------------------------------------------

The clean-clone run at commit e52021d on 2026-12-23 (8 cores, an empty HOME) took 17 min
15 s of wall time and 95.8 CPU-minutes (94.8 user, 1.0 system): within both the 25-minute
aim and the 170 CPU-minute budget. Single-threaded design runs of other work shared the
machine for its first 17 minutes, four to seven ngspice processes at a time, so its wall
time is an upper figure for this work. Two changes since d868384 move it: the trim bench
settles each code 10 ns instead of 25 ns (651 ns of simulation at a corner become 411 ns),
and the model bench characterises 11 LO conditions instead of 7. The run gave the same
verdicts as before: every block configuration SIGNOFF PASS, the tripler's SIGNOFF OPEN on
combiner_cut alone (out of reach), both of its planted faults caught, 174 tests passed and 3
listed misses.

========================  ============  =============  ==========================================
configuration, e52021d    wall time     CPU-minutes    what
========================  ============  =============  ==========================================
tripler                   16 min 46 s   84.7           spec 793 s, its two faults 212 s
tripler_input             1 min 5 s     1.5
tripler_bias              59 s          1.4
tripler_core              1 min 13 s    1.7
tripler_core_passives     1 min 5 s     1.5
tripler_hpf               1 min 8 s     1.4
tripler_buffer            1 min 15 s    1.5
tripler_decap             1 min 11 s    1.5
========================  ============  =============  ==========================================

``make sweeps``' model sweeps with their 13 transistor points a corner ran outside CI, at
three corners at once, in about 10 minutes for the five corners.

Every block drawn
-----------------

The clean-clone run at commit 1a4e0fe on 2026-12-23 (8 cores, an empty HOME) ran the eight
configurations side by side, each on every core, with their four planted faults. It took
26 min 7 s of wall time and 159.7 CPU-minutes (158.2 user, 1.5 system): inside the
CPU budget, 1.1 minutes over the wall-time aim. Nothing else of the project ran beside it
but the datasheet's plotting.

========================  ============  =============  ==========================================
configuration             wall time     CPU-minutes    what
========================  ============  =============  ==========================================
tripler                   25 min 49 s   143.2          spec 1278 s, its two faults 270 s
tripler_core              2 min 26 s    2.5            DRC, LVS, extraction, ``function`` at five
                                                       corners, the crossed-gates fault
tripler_input             2 min 21 s    2.2            the same, and the R2-to-VDD fault
tripler_bias              2 min 19 s    2.3
tripler_core_passives     2 min 17 s    2.2
tripler_hpf               2 min 16 s    2.2
tripler_buffer            2 min 17 s    2.2
tripler_decap             2 min 23 s    2.4
========================  ============  =============  ==========================================

The block configurations all started with the tripler's and shared its first two minutes,
and in the tripler's last seven minutes one main run at slow-hot (286 s) and then the model
fault's five corners kept only a few cores busy. A whole run of the same sources in the
work tree, just before, took 21 min 30 s and 135.5 CPU-minutes; the tripler's benches ran
about 15% faster there (trim 413 s at tt against 483 s).

``make signoff`` then ran the tripler's configuration on every core and the blocks'
configurations one after another on two cores beside it, so that they would fill its idle
end. The clean-clone run at commit d868384, the same circuits, took 26 min 55 s and 166.7
CPU-minutes (165.2 user, 1.4 system), with nothing else running: the blocks ended within
their first 12 minutes, and the tripler's configuration alone took 26 min 33 s and 150.3
CPU-minutes (spec and faults as before, the faults 262 s). Both runs gave the same verdicts
and the same table of figures. The tripler's configuration is the whole run's critical
path, so the order of the others does not shorten it, and its own CPU time has moved from
120 to 150 CPU-minutes between runs of the same work on this machine. The 25-minute aim
stayed missed in those runs (``ci_wall_time`` on the pending list until the trim bench's shorter dwell); the CPU budget held, with 3.3
CPU-minutes to spare in the slower run.

========================  ============  =============
configuration, d868384    wall time     CPU-minutes
========================  ============  =============
tripler                   26 min 33 s   150.3
tripler_core              1 min 35 s    2.2
tripler_input             1 min 30 s    2.3
tripler_bias              1 min 30 s    2.1
tripler_core_passives     1 min 33 s    2.2
tripler_hpf               1 min 32 s    2.1
tripler_buffer            1 min 37 s    2.2
tripler_decap             1 min 51 s    2.6
========================  ============  =============

Each block's configuration simulates the function deck at five corners with that block
extracted; the merged netlists keep the blocks with transistors at the schematic's rate.
The decoupling block, simulated from Magic's own netlist (1280 fingers), took 14 min 43 s
and 68 CPU-minutes for the same configuration, against 2.4 CPU-minutes merged.

Before every block was drawn
----------------------------

The run time is measured in every whole run that ``.ci/run`` makes on a clean clone, with
``time`` around it. The clean-clone run at commit 43ab482 on 2026-12-23 (8 cores, an empty
HOME) ran both configurations whole with their three planted faults, with the base built from the bits'
cell, the filter at 1.15 nH, the combiner's probe in ``main`` and ``trim`` and the untrimmed
band in ``main``. It took 18 min 23 s of wall time and 103.2 CPU-minutes (102.4 user, 0.8
system), against the 150 CPU-minute limit; the tripler's rows took 862 s and its two faults
204 s. ``make crossings`` and, for part of the time, a schematic run of ``main`` and ``trim`` on four cores ran beside it. On a machine of 2 cores its
103.2 CPU-minutes take about 52 minutes of wall time, inside CI's 120 minutes. A whole run of the working tree just before the filter's change, with nothing beside it,
took 18 min 50 s and 111.6 CPU-minutes. The clean-clone run at commit 7098857, whose
changes since 43ab482 are records, documents and scripts outside CI, gave the same verdicts
and the same table of figures in 17 min 31 s and 104.7 CPU-minutes (103.9 user, 0.8
system), with nothing else of the project running.

The earlier runs follow. The run at commit 71ab446 on 2026-12-23 (8 cores) ran both
configurations whole, with their three planted faults (one in the core's configuration, two
in the tripler's), and took 16 min 12 s of wall time and 101.9 CPU-minutes (101.1 user,
0.8 system), against the 150 CPU-minute limit. The run at commit 61a0635, which changed only
documents and dropped an unused make target, gave the same verdicts and the same table of
figures in 19 min 6 s and 118.9 CPU-minutes (118.0 user, 0.9 system), with no other
simulation of the project running; the same benches took 17% more CPU than at 71ab446.
The run at commit 07f2208, after the benches' single-code runs were shared and the stretch
row's attempts recorded, again gave the same verdicts and table in 20 min 58 s and 133.7
CPU-minutes (132.7 user, 1.0 system), with nothing else of the project running. Three runs
of the same work have thus taken 101.9, 118.9 and 133.7 CPU-minutes on this machine; all
are inside 150, but the spread leaves about 16 CPU-minutes of headroom at its top.

The run at commit 2761daf, the first with the model bench and its planted fault, ran
alongside ``make sweeps`` on three of the 8 cores and took 24 min 26 s of wall time and
111.8 CPU-minutes (110.9 user, 0.9 system). Before the model, the run at commit 06d158e on
2026-12-23 (8 cores) took 12 min 52 s of wall time and 85.0 CPU-minutes (84.3 user, 0.7
system); the first cut's run, on the schematic at 3eaaa45, took 10 min 33 s and 68
CPU-minutes; the runs at 20f75dd and c6d4a72 took 13 min 21 s and 87.6 CPU-minutes and
13 min 58 s and 91.0 CPU-minutes. The parts below are from the run at 06d158e, except the
model bench's.

=========================  =========================================================
part                       wall time in that run
=========================  =========================================================
pytest                     2 s
layout and extraction      under 10 s (``make extract``: draw, Magic's netlist, merge)
tripler_core.toml          DRC 7 s, LVS 1 s, extraction 1 s, ``function`` 21 s, the
                           crossed-gates fault 2 s
tripler.toml               spec 722 s (every row, five corners, the slow-hot case and
                           10 mismatch samples), the termination fault 20 s; since
                           2761daf also the model bench and the buffer-bias fault
                           (at 71ab446: the model bench 88 to 144 s a corner, the
                           faults 171 s side by side)
=========================  =========================================================

On a machine of 2 cores the 101.9 to 133.7 CPU-minutes of the runs at 71ab446 to 07f2208
take about 51 to 67 minutes of wall time, inside CI's 120 minutes.

Extracted core
--------------

The core is simulated from its extraction (capacitance only). Magic's netlist has one
device per drawn finger, 384 in all; before the benches were moved onto it, the function
bench at tt was timed on both netlists: 2.66 CPU-s per simulated ns on Magic's netlist and
0.53 on the same netlist with each schematic device's fingers merged back
(layout/merge_fingers.py), the schematic's own rate. Every bench runs the merged netlist.
The review of the first cut (F7) put a whole run on one device per finger near 430
CPU-minutes. No dwell or capture was shortened.

Benches
-------

Each ngspice run has one thread, so a bench's wall time at one corner is its CPU time. The
times below are from the clean-clone run above, from the first to the last file that the
bench wrote in its run folder (build/signoff/tripler/spec/BENCH/CORNER).

=========  ====================================================  ===========  ================
bench      simulated                                             time at tt   slowest elsewhere
=========  ====================================================  ===========  ================
function   35 ns                                                 21 s         23 s (ss_cold)
main       134 ns of trim, then 3 captures of 25 ns plus 16      162 s        152 s (slow-hot);
           periods, S11, and return loss at codes 0 and 15                    131 s a sample
trim       134 ns of trim, then 16 codes of 25 ns plus 16        337 s        344 s (ss_cold)
           periods (651 ns in all)
pm         134 ns of trim, 75 ns of phase modulation, .noise     101 s
startup    150 ns                                                71 s
stability  two .ac sweeps                                        under 1 s
model      83 ns of characterisation (3 codes, 7 LO              103 s        144 s (ss_cold)
           conditions), small-signal sweeps, the fit, 27 ns
           of the model, 66 ns of the tripler at codes 0, 8, 15
=========  ====================================================  ===========  ================

The main bench also runs 10 mismatch samples at tt. The trim bench is the longest run and
sets the wall time of the corners, which signoff runs side by side.

Records outside CI
------------------

``make sweeps`` ran once at commit 2761daf with three simulations at a time: 28 min 46 s of
wall time and 74.2 CPU-minutes (73.8 user, 0.4 system), of which the trim held over
temperature took 14.9 min and 36.8 CPU-minutes and the model sweeps the rest. The model
sweeps ran once more, alone and on a clean tree at commit 67654a2, for the committed
records: 12 min 38 s and 35.3 CPU-minutes (35.0 user, 0.3 system). Each corner of
the model sweeps fits 16 codes from 356 ns of characterisation and runs the procedure on
the transistors; its 16 power points and 240 code-frequency points on the model take about
13 CPU-s, against about 340 CPU-s of transistors at that corner.
