# Best codes of the 30-seed mismatch run at slow and fast

pump_dc on the extracted core, 60 mismatch samples, made by `make mismatch-codes`.
Best codes range from 4 to 10; 0 lie at 0 or 15.

| Corner | Seed | Best code | At best code (uA) | At mid-scale (uA) | Current error at VDD/2 (%) | Result |
|---|---|---|---|---|---|---|
| fast | 1 | 8 | 0.054 | -0.054 | 2.92 | inside |
| fast | 2 | 9 | 0.039 | -0.340 | 6.17 | inside |
| fast | 3 | 8 | 0.100 | +0.100 | 4.31 | inside |
| fast | 4 | 8 | 0.011 | -0.011 | 2.70 | inside |
| fast | 5 | 8 | 0.121 | -0.121 | 2.65 | inside |
| fast | 6 | 8 | 0.063 | +0.063 | 1.96 | inside |
| fast | 7 | 7 | 0.122 | +0.436 | 1.37 | inside |
| fast | 8 | 7 | 0.103 | +0.427 | 3.72 | inside |
| fast | 9 | 5 | 0.048 | +0.941 | 0.57 | inside |
| fast | 10 | 8 | 0.110 | -0.110 | 0.32 | inside |
| fast | 11 | 5 | 0.080 | +0.870 | 1.33 | inside |
| fast | 12 | 9 | 0.123 | -0.440 | 3.82 | inside |
| fast | 13 | 9 | 0.071 | -0.251 | 4.55 | inside |
| fast | 14 | 6 | 0.115 | +0.383 | 1.50 | inside |
| fast | 15 | 8 | 0.165 | -0.165 | 4.08 | inside |
| fast | 16 | 6 | 0.089 | +0.469 | 2.53 | inside |
| fast | 17 | 8 | 0.049 | -0.049 | 3.77 | inside |
| fast | 18 | 7 | 0.004 | +0.346 | 0.41 | inside |
| fast | 19 | 5 | 0.132 | +0.712 | 1.30 | inside |
| fast | 20 | 6 | 0.071 | +0.680 | 0.60 | inside |
| fast | 21 | 7 | 0.069 | +0.335 | 0.35 | inside |
| fast | 22 | 7 | 0.052 | +0.296 | 2.63 | inside |
| fast | 23 | 7 | 0.021 | +0.373 | 5.01 | inside |
| fast | 24 | 7 | 0.021 | +0.209 | 0.42 | inside |
| fast | 25 | 7 | 0.111 | +0.343 | 1.07 | inside |
| fast | 26 | 8 | 0.023 | +0.023 | 1.04 | inside |
| fast | 27 | 8 | 0.052 | -0.052 | 1.41 | inside |
| fast | 28 | 8 | 0.029 | +0.029 | 1.18 | inside |
| fast | 29 | 7 | 0.038 | +0.316 | 2.74 | inside |
| fast | 30 | 9 | 0.093 | -0.214 | 5.29 | inside |
| slow | 1 | 8 | 0.132 | -0.132 | 0.41 | inside |
| slow | 2 | 10 | 0.083 | -0.499 | 5.01 | inside |
| slow | 3 | 7 | 0.069 | +0.133 | 1.88 | inside |
| slow | 4 | 8 | 0.026 | -0.026 | 0.08 | inside |
| slow | 5 | 9 | 0.080 | -0.175 | 0.77 | inside |
| slow | 6 | 8 | 0.020 | +0.020 | 0.89 | inside |
| slow | 7 | 6 | 0.058 | +0.565 | 1.94 | inside |
| slow | 8 | 6 | 0.083 | +0.555 | 1.24 | inside |
| slow | 9 | 4 | 0.100 | +1.204 | 4.32 | inside |
| slow | 10 | 9 | 0.113 | -0.200 | 2.44 | inside |
| slow | 11 | 4 | 0.133 | +1.125 | 1.63 | inside |
| slow | 12 | 10 | 0.067 | -0.631 | 1.99 | inside |
| slow | 13 | 9 | 0.061 | -0.367 | 2.48 | inside |
| slow | 14 | 6 | 0.004 | +0.468 | 4.92 | inside |
| slow | 15 | 9 | 0.086 | -0.245 | 2.93 | inside |
| slow | 16 | 6 | 0.046 | +0.584 | 0.31 | inside |
| slow | 17 | 8 | 0.105 | -0.105 | 1.66 | inside |
| slow | 18 | 7 | 0.112 | +0.483 | 3.85 | inside |
| slow | 19 | 5 | 0.112 | +0.938 | 0.91 | inside |
| slow | 20 | 5 | 0.031 | +0.874 | 4.16 | inside |
| slow | 21 | 7 | 0.150 | +0.424 | 2.86 | inside |
| slow | 22 | 7 | 0.008 | +0.373 | 0.24 | inside |
| slow | 23 | 7 | 0.033 | +0.464 | 3.37 | inside |
| slow | 24 | 7 | 0.060 | +0.280 | 2.62 | inside |
| slow | 25 | 6 | 0.078 | +0.434 | 2.48 | inside |
| slow | 26 | 8 | 0.029 | -0.029 | 1.98 | inside |
| slow | 27 | 8 | 0.103 | -0.103 | 1.38 | inside |
| slow | 28 | 8 | 0.012 | +0.012 | 1.85 | inside |
| slow | 29 | 7 | 0.088 | +0.368 | 0.53 | inside |
| slow | 30 | 9 | 0.062 | -0.346 | 3.63 | inside |
