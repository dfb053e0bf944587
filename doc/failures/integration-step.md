# Races decided by the integrator's step

Every command bench ran `.tran 0.1n` with no largest step, so ngspice took its own truncation
tolerance (trtol 7) and steps of up to 0.1 ns. The trim search is a race between the replica latch's
input (RDD, behind the five starved hold inverters) and the end of the strobe pulse, and at those
steps its outcome followed the integrator. The `replica` bench at ss_1v71_m20C found its first pass
at code 2; with steps of at most 25, 12.5, 6.25 or 3.125 ps it found code 3, because code 2's falling
reads failed. At ff_1v89_85C it found code 1 against code 2 at 12.5 ps and below. The replica's read
time moved by only 9 ps, so the error sat in the slow starved nodes of the delay line and the hold
chain: the slack of code 2's falling read at ss was 258 ps at the default and 117 ps at 3.125 ps
steps. The whole-macro pattern at ss moved from code 3 to 4 and from 3.30 to 3.43 ns clock to Q,
and its margin at the untrimmed code 4 fell from 1.27 to 1.15 ns at the same code.

The runs that showed it are the time-step study (`make timestep-study`, `sweeps/timestep.toml`), on
the tree of commit 5c1d8d2 with the study's corner parameters added to `benches/harness.py` (the
settings and figures are in the README, Time steps). The first of them was the `replica` bench at
ss_1v71_m20C, nominal, at the default and at 12.5 ps, which gave first passing codes 2 and 3.

Fix: every transient of the command benches now runs at trtol 0.5, with steps that may grow to 1 ns
where nothing moves and ngspice's device bypass. The whole-macro pattern runs at trtol 0.25 at ss,
because its slowest read there still moved 17 ps between 0.5 and 0.25 (13 ps from 0.35), and at the
largest tolerance that moved no time figure by more than 10 ps at the other corners (0.35 at tt, sf
and fs, 0.5 at ff; README, Time steps). Halving either setting moved no
figure of the search, read path or pattern by more than 10 ps (the README gives each). A search
takes about twice the Newton iterations that it did and a pattern three times. Cheaper benches took
part of that back: the macro's search ends as the engine's does, in the idle cycle
after its first pass, the search fixture no longer carries the write drivers' idle latch enables,
and the energy sweeps, which decide no race, keep ngspice's tolerance (1.2% on the power figure at
tt). The deck benches already ran at 10 and 20 ps, and halving those moved no figure by more than
7 ps; the column deck later went to trtol 0.25 with steps to 1 ns, within 6 ps of its 10 ps run. The
clean-clone CI of commit 0fe2f36 still took 117.9 minutes held to two cores, over the 100-minute
budget. With the long runs queued first, the pattern's tolerance per corner and the operating point
made cheap (cells preset on Q alone, gmin stepping from the start), the runs of 131de1b and 579ebbc
came inside it (README, CI jobs).

Two settings that were tried do not converge at their cost: gear integration at the default step
(first pass 3 at ss, but the slacks 50 to 110 ps off) and a tighter charge tolerance alone (chgtol
1e-16, converged but 25% dearer on the search than trtol 0.5 with 1 ns steps).
