name = "garbled"

[[spec]]
name = "gain"
figure "whole.tz_dbohm"
min = 66
