Finger merge stopped on a scale letter
======================================

Once the SN capacitors were drawn as gate capacitors with source and drain on VDD, Magic joined their diffusion into one region and wrote its perimeter as ``ps=1.18754k``.
ledtrim/merge.py accepted only plain numbers and stopped the build with "not a plain number".
It now reads the SPICE scale letters (a, f, p, n, u, m, k, meg, g, t) and still fails on anything else, such as ``0.29um2``; ``tests/test_merge.py`` holds both cases.
