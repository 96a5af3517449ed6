# Plots

| File | Generator | Source |
|---|---|---|
| stage_s_layout.png | flow/layout/plot.py (make layout) | build/layout/stage_s.gds |
| datasheet_response.png | tools/datasheet_plots.py (make datasheet) | ac runs on the sign-off run's netlists of each corner |
| datasheet_trim.png | tools/datasheet_plots.py (make datasheet) | ac runs on the sign-off run's netlists of each corner |
| datasheet_thd.png | tools/datasheet_plots.py (make datasheet) | transient runs on the sign-off run's netlists at tt |
| datasheet_noise.png | tools/datasheet_plots.py (make datasheet) | .noise run on the sign-off run's netlists at tt |
