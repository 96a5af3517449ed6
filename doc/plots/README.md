# Plots

| File | Generator | Source |
|---|---|---|
| stage_s_layout.png | flow/layout/plot.py (make layout) | build/layout/stage_s.gds |
