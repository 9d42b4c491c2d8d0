# Files of the default study's report

`scripts/publish_report.py` wrote this folder from the run folder `build/runs/default`: `report.md` and `histograms/` as the compare step wrote them, `compare_summary.csv` with the MAPE and MRSE of each group, and `compare_worst.csv`, because the run's `compare.csv` of 1406656 bytes is over 200000: the 100 counted totals and 100 counted couplings with the largest |e| and every counted coupling that Magic drops, in the columns and order of `compare.csv`.
