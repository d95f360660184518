Mismatch record
===============

The sign-off's mismatch rows run 10 fixed-seed samples at tt. The margins asked of the
drawn core also hold the fundamental 12 dB under the third harmonic over those samples at
the corner with the least suppression. ``make mismatch-record`` finds that corner in the
last whole run, runs the main bench on 10 samples there, and renews the figures below.

.. mismatch record: begin

The figures below come from the run made on 2026-12-23 by ``signoff sim signoff/tripler.toml main --corner fs_hot --samples 10 --out build/signoff/mismatch_record -j 3`` (``make mismatch-record``). fs_hot gave the least fundamental suppression of the five corners in the last whole run (13.28 dB, main bench). Each sample is judged at the code that the procedure picked for the corner's nominal part, over 1.9, 2.2 and 2.4 GHz. The core is simulated from its extracted layout, fingers merged back; the other blocks are schematics with estimated wiring.

================  ====  =========================  ================  ========  ==============
sample            code  fundamental below H3 (dB)  H2 below H3 (dB)  H3 (dBm)  IOUT DC (VDD)
================  ====  =========================  ================  ========  ==============
fs_hot sample 1   8     13.18                      18.48             -1.97     0.534 to 0.539
fs_hot sample 2   8     13.35                      20.16             -2.06     0.554 to 0.559
fs_hot sample 3   8     13.29                      17.76             -1.96     0.525 to 0.531
fs_hot sample 4   8     13.38                      18.70             -2.01     0.531 to 0.536
fs_hot sample 5   8     13.05                      17.86             -1.91     0.536 to 0.541
fs_hot sample 6   8     13.36                      18.40             -1.86     0.534 to 0.539
fs_hot sample 7   8     13.39                      19.28             -2.13     0.545 to 0.550
fs_hot sample 8   8     13.24                      17.56             -1.87     0.513 to 0.519
fs_hot sample 9   8     13.21                      19.40             -2.21     0.545 to 0.551
fs_hot sample 10  8     13.16                      19.27             -2.00     0.543 to 0.549
================  ====  =========================  ================  ========  ==============

Over the 10 samples that ran, the least fundamental suppression is 13.05 dB, which meets the 12 dB design target.

.. mismatch record: end
