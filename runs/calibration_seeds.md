# Calibration at mismatch seeds

Whole circuit (top bench through d_cosim) with the drawn core extracted and every other block from its schematic, made by make calibration-seeds at revision ac2ef60-dirty. Each seed is a mismatch sample of the top bench's own circuit, and its best code comes from the DC search on the same transistors.

At tt the best codes of seeds 1 to 30 run from 5 to 10, standard deviation 1.66 codes. No seed comes within 2 codes of 1 or 14, so the most extreme seeds were taken.

At sf the best codes of seeds 1 to 30 run from 5 to 10, standard deviation 1.31 codes. No seed comes within 2 codes of 1 or 14, so the most extreme seeds were taken.

| Corner | Seed | Best code | Calibrated code | Error (LSB) | Cycles | Result |
|---|---|---|---|---|---|---|
| sf | 21 | 5 | 5 | 0 | 27 | met |
| sf | 9 | 10 | 10 | 0 | 27 | met |
| tt | 1 | 5 | 5 | 0 | 27 | met |
| tt | 11 | 5 | 5 | 0 | 27 | met |
| tt | 21 | 5 | 4 | 1 | 27 | met |
| tt | 9 | 10 | 9 | 1 | 27 | met |
| tt | 19 | 10 | 9 | 1 | 27 | met |
| tt | 30 | 10 | 10 | 0 | 27 | met |

Best code of every searched seed:

| Seed | tt | sf |
|---|---|---|
| 1 | 5 | 6 |
| 2 | 8 | 8 |
| 3 | 9 | 9 |
| 4 | 8 | 8 |
| 5 | 8 | 8 |
| 6 | 6 | 7 |
| 7 | 6 | 6 |
| 8 | 7 | 7 |
| 9 | 10 | 10 |
| 10 | 6 | 6 |
| 11 | 5 | 6 |
| 12 | 8 | 8 |
| 13 | 8 | 8 |
| 14 | 6 | 7 |
| 15 | 7 | 8 |
| 16 | 9 | 9 |
| 17 | 6 | 7 |
| 18 | 9 | 9 |
| 19 | 10 | 9 |
| 20 | 7 | 8 |
| 21 | 5 | 5 |
| 22 | 7 | 8 |
| 23 | 8 | 8 |
| 24 | 9 | 8 |
| 25 | 9 | 9 |
| 26 | 5 | 6 |
| 27 | 9 | 9 |
| 28 | 5 | 6 |
| 29 | 9 | 9 |
| 30 | 10 | 10 |
