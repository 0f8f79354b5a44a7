kind = "cells"

[[spec]]
name = "leak_ratio_c2keeper_1"
figure = "leakage.c2keeper_1_ratio"
unit = "ratio"
