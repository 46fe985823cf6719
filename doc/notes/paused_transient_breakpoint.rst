Paused transient on a breakpoint
================================

The first settling record of the production trim paused the whole loop at 40 µs, exactly on a rising edge of the stream source and so on one of its breakpoints. After ``alter`` of one trim source, ``resume`` stopped at once with ``Timestep too small; time = 4e-05, timestep = 2.5e-21: trouble with node "supply"`` (2026-12-23, tt sample 1, the netlists of commit c2b42b2). A short record on the same deck, paused at 2 and 3 µs, between stream edges, resumed through both pauses, with and without an ``alter``.

The bench now pauses 0.6 µs after a rising stream edge, midway between the stream's breakpoints. Every read window still holds whole carrier periods. With that offset, the settling record and the trim runs resumed through every pause. Ngspice prints ``Too many iterations without convergence`` at the pause that ends the first ``tran`` command, and ``pause requested`` at every later one. Both pauses are followed by a good resume, so the message is not taken as a failure, but the bench requires ``condition met`` and no ``Timestep too small`` or ``aborted`` after every command.
