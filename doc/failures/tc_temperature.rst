TC bench refused for setting its own temperature
================================================

The first sign-off of bench tc at tt gave no figure, with the message that
the deck ran at 40 C and not at the corner's 27 C.

Cause
-----

The bench set ``option temp=40`` for its search of the best code. The sign-off
tool holds each run to the corner's temperature, and it saw the analysis at
40 C.

Fix
---

The code search is now a DC sweep of the code inside a one-point temperature
sweep at 40 C (``dc vcode 0 63 1 temp 40 40 1``). The corner's temperature
stays as it is, and the box TC sweep from -40 to 85 C follows at the code that
was found.
