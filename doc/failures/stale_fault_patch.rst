Planted fault no longer applying
================================

After comments were added beside the start-up cell's devices, CI failed with
the planted fault's patch rejected ("1 out of 1 hunk FAILED").

Cause
-----

The patch carried the old comment lines as its context. The patch tool is
strict about context, so a change of wording near the kick device broke it.

Fix
---

The patch was made again from the current start-up cell with ``git diff``.
The sign-off fault check applies it on every run, so a stale patch shows at
once as a failed CI.
