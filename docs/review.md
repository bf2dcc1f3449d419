# Design review table

One row for each finding of the design review of the plan (R1-R12, ../shared/design-review.md of the
project's start, by title "Design review of the plan") and each case of issue 4 (doc/design_review.rst):
the run that shows it and its result now. Every figure is a schematic simulation (no layout is
extracted yet), from `signoff run signoff/saccade.toml` unless the row names another command; the
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C) and ff_hot (ff, 1.9 V, 85 C), and rows with
`at temp` run both ends of -40..85 C at each corner.

| finding | fix in the design | shown by | result now |
|---|---|---|---|
REVIEW-ROWS
