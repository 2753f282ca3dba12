# UNMET: what the specification asks for that is not yet built or met

One list, printed by CI. Each row: what, and why not yet. Empty only when all are met.
(Being filled in as issue 2 lands; see the closing note of each stop.)
