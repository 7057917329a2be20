* in-use sample edge: SMP's falling half-amplitude point in each 1 us cycle
.param in_use_edge = 700n
