# test case for the monitor bench's table reader, figures made up
[typical]
share = 0.0312
farthest_wrong_mv = 4.1
samples = 780

[slow]
share = 0.04
farthest_wrong_mv = 17.5
samples = 780

[cold]
share = 0.035
farthest_wrong_mv = 5
samples = 780

[fast]
share = 0.05
farthest_wrong_mv = 12.921
samples = 780
