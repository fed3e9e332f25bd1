# Zanda-mixer review table

Each finding of the plan's first design review (R1-R13) and of the second (S1-S3) is
listed with the bench or test that shows it, the run that last did and its result. Runs
are `signoff run` or `signoff sim` on signoff/zanda_mixer.toml, schematic view, unless
stated otherwise. The cases themselves and their fixes are in doc/design_review.rst.

REVIEW_TABLE
