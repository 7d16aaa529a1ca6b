# Review table

Each finding of the design review (doc/design_review.rst) with the test or run
that covers it and its result now. Results name their run; "CI" is the
`signoff run` of signoff/gulf.toml on the schematic, dated below.

REVIEW_TABLE
