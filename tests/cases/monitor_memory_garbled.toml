# test case for the monitor bench table reader: not TOML
[typical
farthest_wrong_mv = 4.1
