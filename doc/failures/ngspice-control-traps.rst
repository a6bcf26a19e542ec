Testbench control blocks that failed silently
=============================================

Several testbench figures came out empty or unchanged while ngspice still ran to the end.
A ``.param`` value is not a vector in a ``.control`` block, a vector made with ``let`` lives only in the plot of its analysis, ``<`` and ``>`` in a ``let`` line are read as redirection, and ``alterparam`` ignored an arithmetic expression, so every phase case repeated the zero-phase run.
The testbenches now bring the supply in with ``.csparam``, carry values between analyses in ``set`` variables, compare with ``gt`` and ``lt``, and compute each new parameter with ``let`` before ``alterparam``.
Check that every phase case prints a different width before trusting a run.
