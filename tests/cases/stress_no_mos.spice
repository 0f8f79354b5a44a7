* passives and sources only
V1 d 0 1.2
R1 d g 1k
C1 g 0 1f
