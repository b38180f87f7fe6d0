# test case for the monitor bench's table reader: every corner is broken in its own way
[typical]
share = 0.0312
samples = 780

[slow]
farthest_wrong_mv = "4.1"

[cold]
farthest_wrong_mv = true

[fast]
farthest_wrong_mv = nan
