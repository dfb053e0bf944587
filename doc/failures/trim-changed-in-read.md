# TRIM changed during the last read of a code

The first search deck gave each input its cycle's value from 1 ns after the previous rising edge. For
TRIM, which is not latched, that put a new code on the delay line during the last read of the code
before it, against the rule that TRIM changes only in a cycle with RE low. It was found by reading the
stimulus of `benches/harness.py`, before any figure depended on it.

Fix: the TRIM sources take their new code 1 ns after the rising edge of the idle cycle itself
(`trim_schedule`), in both the search fixture and the macro pattern.
