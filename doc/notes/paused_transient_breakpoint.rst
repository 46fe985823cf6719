Paused transient on a breakpoint
================================

The first settling record of the production trim paused the whole loop at 40 µs, exactly on a rising edge of the stream source and so on one of its breakpoints. After ``alter`` of one trim source, ``resume`` stopped at once with ``Timestep too small; time = 4e-05, timestep = 2.5e-21: trouble with node "supply"`` (2026-12-23, tt sample 1, the netlists of commit c2b42b2). A short record on the same deck, paused at 2 and 3 µs, between stream edges, resumed through both pauses, with and without an ``alter``.

The bench now pauses 0.6 µs after a rising stream edge, midway between the stream's breakpoints. Every read window still holds whole carrier periods. With that offset, the settling record and the trim runs resumed through every pause. Ngspice prints ``Too many iterations without convergence`` at the pause that ends the first ``tran`` command, and ``pause requested`` at every later one. Both pauses are followed by a good resume, so the message is not taken as a failure, but the bench requires ``condition met`` and no ``Timestep too small`` or ``aborted`` after every command.

A second stop came with the shorter reads of the production trim. On tt sample 1 (2026-12-24, the netlists of commit 1c3ab50) the resume after the pause at 45.6 µs stopped at once with ``Timestep too small; time = 4.56e-05, timestep = 2.5e-21``, naming node vcode4#branch and, with the trim pins slowed to a 100 ns edge, node supply. Sample 2 and five later samples resumed through the same pause. Run by hand on sample 1's deck, the resume also stopped with no ``alter`` at all, so the code change was not the cause. The saved time points show why the pause itself matters: ``stop when time > T`` puts a breakpoint at T, and the accepted points before the pause were 45.599996630 µs, 45.6 µs and 45.600006740 µs, steps of 3.4 and 6.7 ps after 2 ns steps. At the first pause (30.6 µs) the step onto the breakpoint was 0.32 ns, and that resume went through.

The bench now pauses on a voltage that equals the time, a PWL source from 0 V at 0 s to 1 V at 1 s, with ``stop when v(clock) > T``. No breakpoint is set, so the pause falls on the simulator's own time grid, at most one step after T. On sample 1's deck, the hand run with this pause resumed through 45.6 µs and 48 µs.

With the pause on the time ramp, 29 of the 30 parts of ``make trim-production`` resumed through every pause. Tt sample 28 stopped at its first resume, at 30.6013 µs, with ``Timestep too small`` naming the main diode of the clamp xdah1. Run by hand on that sample's deck with ``set ngdebug`` before the resume, it stopped in the same place, and the first iterations after the resume already gave node supply as NaN. Ngspice also printed ``Too many iterations without convergence`` as the run paused, as it does at every first pause. That message also comes at the first pause of every run that went through, so it does not mark a bad pause by itself.

Three more hand runs on sample 28's deck separated the causes (2026-12-24). Run straight through with no pause, it passed 30.6 µs and reached 32 µs. Paused at 30.6 µs and resumed with no ``alter``, it stopped as before. The bridge had last switched at 30.288 µs and the stream's next edge was at 31.25 µs, so no comparator decision lay near the pause. With the sparse solver in place of KLU (``.option sparse``) and everything else the same, it paused at 30.6 µs and resumed through to 32 µs. So the resume with KLU fails from some states where the run without a pause goes on, and the resume with the sparse solver does not. Why the resume with KLU starts from a NaN was not traced into ngspice.

The production trim's deck now selects the sparse solver after the board include. Every other whole-loop testbench keeps KLU, because none of them pauses. With it, all 30 parts of ``make trim-production`` ran through every pause (commit d76ccad).
