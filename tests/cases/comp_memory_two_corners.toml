# Input of the model bench's tests for reading a comparator memory table; not a measurement.
[typical]
share = 0.0312
farthest_wrong_mv = 4.1
samples = 780

[slow]
share = 0.0471
farthest_wrong_mv = 5.2
samples = 780
