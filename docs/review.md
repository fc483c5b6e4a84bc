# Review table

Each finding of the design review of the architecture plan (D1-D10), and each case of the second
review of the plan (issue 4, R1-R3), with the test or run that shows it handled, or "later" with
the part of the work that will.

| id | finding (short) | handled by | shown by |
|---|---|---|---|
