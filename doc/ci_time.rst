CI time
=======

``.ci/run`` runs the unit tests beside ``signoff run -j 8 signoff/lane.toml``, and signoff starts the four lane
benches first, since they set the run's length. Each lane bench runs the model's block decks and the logic's
training at its corner while the deserialiser settles, then its two 512-bit transients side by side, one ngspice
thread each. From 60c5727 on, the model's block decks run once a corner, and the model bench copies the lane's
(benches/model.py, shared_decks).

Two clean-clone runs, each with an empty HOME on this machine's 8 cores:

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall
     - CPU of the shell's children
     - Other simulations on the cores
     - Verdict
   * - 8ed150c
     - 50.0 min
     - 287.1 min
     - two or three deserialiser runs, throughout
     - SIGNOFF OPEN, 20 of 26 rows met, the six flow rows open, logic fault caught
   * - 60c5727
     - 37.9 min
     - 235.8 min
     - one deserialiser run, for its first 37 minutes
     - SIGNOFF OPEN, the same rows and figures, logic fault caught

The CPU count is bash's ``times`` in ``.ci/run``, which leaves out processes that are not reaped by its shell;
the lanes' ngspice runs alone printed 285.6 and 208.6 CPU minutes. From 18d4ff8 on ``.ci/run`` also prints the
machine's busy CPU minutes from /proc/stat, which no run above had.

Each bench's wall minutes, from its first command to its last log, and the ngspice CPU minutes that its logs
print (decks without ``rusage`` print none), read by ``python3 tools/bench_times.py build/signoff/lane``.
slicer_offset and termination give the longest of their runs at each corner.

.. list-table::
   :header-rows: 1

   * - Stage
     - Bench
     - Run
     - Wall, 8ed150c (min)
     - ngspice CPU, 8ed150c (min)
     - Wall, 60c5727 (min)
     - ngspice CPU, 60c5727 (min)
   * - fault logic_lock_on_zero
     - logic
     - tt
     - 2.6
     - not printed
     - 2.4
     - not printed
   * - spec
     - bias_start
     - cold
     - 0.0
     - not printed
     - 0.0
     - not printed
   * - spec
     - bias_start
     - fast
     - 0.0
     - not printed
     - 0.0
     - not printed
   * - spec
     - bias_start
     - slow
     - 0.0
     - not printed
     - 0.0
     - not printed
   * - spec
     - bias_start
     - tt
     - 0.0
     - not printed
     - 0.0
     - not printed
   * - spec
     - channel
     - tt
     - 0.0
     - not printed
     - 0.0
     - not printed
   * - spec
     - lane
     - cold
     - 45.1
     - 75.9
     - 34.2
     - 57.7
   * - spec
     - lane
     - fast
     - 47.3
     - 79.5
     - 35.5
     - 59.3
   * - spec
     - lane
     - slow
     - 41.4
     - 66.5
     - 30.6
     - 47.5
   * - spec
     - lane
     - tt
     - 37.0
     - 63.7
     - 26.4
     - 44.1
   * - spec
     - logic
     - tt
     - 4.7
     - not printed
     - 3.2
     - not printed
   * - spec
     - model
     - cold
     - 9.6
     - not printed
     - 1.4
     - not printed
   * - spec
     - model
     - fast
     - 11.0
     - not printed
     - 1.3
     - not printed
   * - spec
     - model
     - slow
     - 12.5
     - not printed
     - 1.3
     - not printed
   * - spec
     - model
     - tt
     - 7.7
     - not printed
     - 1.4
     - not printed
   * - spec
     - slicer_offset
     - cold (20 runs, longest)
     - 0.8
     - not printed
     - 0.7
     - not printed
   * - spec
     - slicer_offset
     - fast (20 runs, longest)
     - 1.0
     - not printed
     - 0.7
     - not printed
   * - spec
     - slicer_offset
     - slow (20 runs, longest)
     - 1.0
     - not printed
     - 0.8
     - not printed
   * - spec
     - slicer_offset
     - tt (20 runs, longest)
     - 1.3
     - not printed
     - 1.2
     - not printed
   * - spec
     - termination
     - cold (2 runs, longest)
     - 0.0
     - not printed
     - 0.0
     - not printed
   * - spec
     - termination
     - fast (2 runs, longest)
     - 0.0
     - not printed
     - 0.0
     - not printed
   * - spec
     - termination
     - slow (2 runs, longest)
     - 0.0
     - not printed
     - 0.0
     - not printed
   * - spec
     - termination
     - tt (2 runs, longest)
     - 0.0
     - not printed
     - 0.0
     - not printed
