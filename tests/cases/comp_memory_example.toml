# written for tests/test_bench_comp_speed.py, not generated
[typical]
share = 0.0312
farthest_wrong_mv = 4.1
samples = 780

[slow]
share = 0.0400
farthest_wrong_mv = 5.25
samples = 600

[cold]
share = 0.0350
farthest_wrong_mv = 4.75
samples = 600

[fast]
share = 0.0275
farthest_wrong_mv = 3.5
samples = 600
