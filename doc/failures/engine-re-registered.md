# Trim engine passed the user's RE a cycle late

The first cut of `rtl/rw_trim.sv` registered RE in every state, so outside a search the macro latched
the user's RE one cycle after the RA that went with it, and each user read would have happened a
cycle late, at the next cycle's address. The engine's own sequencing check and the first logic bench
passed it, because their reads only counted cycles with RE high after a settling window.

Fix: outside a search re_in passes to RE through a multiplexer on busy, and only the search's own RE
is registered. The logic bench now fails any cycle, outside a search, in which RE differs from re_in
at the falling edge: the registered engine, run on a copy, gave 84 failures, and the engine as
committed gives 0 (`python3 benches/logic.py`, and the `logic` bench in CI). The multiplexer puts a
path from re_in to the macro's RE in the flow's timing, which the flow meets (CI, `flow` bench).
