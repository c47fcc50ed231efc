# The pattern of the made-up runs in this folder, which scripts/pattern_cases.py writes. The layout
# of this file is that of templates/pattern.toml: a write, a read of the written row, a read of the
# row never written, and a write over the first.

rows = 2
columns = 2
cycle_ns = 5.0

[timing]
precharge = [0.0, 1.5]
data = 0.5
write_enable = [1.5, 4.6]
select = [2.0, 4.4]

[[cycle]]
operation = "write"
row = 1
data = "checkerboard"

[[cycle]]
operation = "read"
row = 1

[[cycle]]
operation = "read"
row = 0

[[cycle]]
operation = "write"
row = 1
data = "inverse"
