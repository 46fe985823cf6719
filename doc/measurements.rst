Measurements and runs
=====================

Measurements
------------

The testbenches write their waveforms with ``wrdata``, and Tcl scripts under ``scripts/`` turn them into figures. ``scripts/measure.tcl`` holds the Fourier projection, a least-squares fit of one tone with its own DC term (for the tone's half period), THD, time-weighted mean and rms, the peak magnitude in a window, threshold crossings, the bridge's edges per stream period counted between the stream's own edges, and A-weighting. The ripple benches measure one ripple period from 50 to 150 µs, after the loop has settled from its held operating point, and also print int1's output swing and the error between its virtual grounds. The ota bench sweeps a sink at int1's output to find the current that it can source. ``scripts/loopgain.tcl`` finds the loop's unity-gain crossing from injected tones, ``scripts/deadtime.tcl`` times the bridge gates, ``scripts/trim_search.tcl`` runs the binary trim search, and ``scripts/thdn.tcl`` takes THD+N over a band from a record of whole tone periods. Each has tests under ``tests/``, run by ``make test``. ``scripts/params.tcl`` extracts the model's block parameters (Block parameters of the model), and ``scripts/production_trim.tcl`` holds the production trim's search and tester read (Production trim).

Runs
----

``bash .ci/run`` runs ``make build`` and ``make test``, then runs ``signoff run`` on every configuration in ``signoff/`` and prints ``signoff/pending``. One bench at one corner is ``signoff sim signoff/celda.toml BENCH --corner tt``. ``make build`` draws celda_int1 into ``build/gds/`` and writes its extraction, with parallel fingers merged, into ``build/extracted/``. Longer runs are make targets outside CI: ``make crossings`` runs ``signoff run`` on ``sweeps/crossings.toml``, which judges every row at the locked corners and at five crossing corners, the low-VIO case included (Corner crossings, under ``doc/``), ``make compare`` runs the whole-loop records against long ones at tt and ss_hot (Short and long whole-loop records, under ``doc/``), ``make psrr-mismatch`` runs the psrr bench at ss_hot under five mismatch samples, ``make variations`` runs it at other ripple frequencies and duties, and ``make clipping`` runs the clipping-recovery run at ss_cold (Whole-loop runs outside CI, under ``doc/``). ``make plot`` redraws ``doc/celda_int1_layout.png`` from the layout; it needs ``xvfb-run`` (Debian package xvfb) and ImageMagick.


``make starts`` runs the whole-loop start at 2, 20, 80 and 98% duty at every locked corner and crossing (Whole-loop starts), ``make model-sweeps`` runs the model's sweeps (Real-number model), ``make trim-production`` trims 30 mismatch samples on the whole loop (Production trim), and ``make plots`` runs the model bench at tt and ss_hot, the model's sweeps with those parameters, and ``scripts/plots.tcl``, which draws the datasheet's curves into ``doc/`` with gnuplot (Debian package gnuplot-nox). ``scripts/datasheet_table.tcl`` writes the datasheet's table of rows from the ``spec/values.csv`` of a sign-off run.

The wake-up, stream-loss and duty-end testbenches use the measurements of ``scripts/measure.tcl`` for edges in each stream period, the start of the tracking that holds to the end of a record, the largest mean over one carrier period, the last crossing, the longest gap between edges, the time from which a waveform stays below a threshold, and the mutes of an enable (tests in ``tests/test_measure_sequence.tcl``). The watchdog's testbench has its own measurement, ``scripts/watchdog_post.tcl`` (Stream watchdog).

``make tt`` on a fresh clone of commit 1c3ab50 (2026-12-24, empty HOME, with seven to nine other ngspice runs on the machine) took 13.4 minutes of wall time and 26 CPU minutes, printed every row of its three testbenches as met, and exited 0.
