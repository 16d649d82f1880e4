the tuned APCDP sizes of commit 6a87780 (the last full tune before the corner and mismatch conditions entered gigaslice/tune.py in 84afd33), as committed at 244b254 (the same sizes with gs_slg_and2's true-rail width wnt = 0.4 that the current drawing needs, the value params/ also holds); they are the start column of reports/tuning.md, from which the robust tuner run on the dense cells searched
