# Kemflux: review table of the plan's design review

Each finding of the plan's design review (Kemflux plan: design review, findings DR-1 to
DR-11) with the run that shows it here, its result and its status. "Run" names the bench
as `signoff sim signoff/kemflux.toml BENCH --corner CORNER`, or the CI run (`make test`);
every figure is from the schematic (no block is drawn yet). The cases of the second review
are in doc/design_review.rst.

| id | finding (short) | run that shows it | result | status |
|---|---|---|---|---|
REVIEW_ROWS
