# written for tests/test_bench_comp_speed.py: cold lacks a key and fast holds text
[typical]
share = 0.0312
farthest_wrong_mv = 4.1
samples = 780

[cold]
share = 0.0350
samples = 600

[fast]
share = "0.0275"
farthest_wrong_mv = 3.5
samples = 600
