# Cell list entries for tests/layout/cells_list.test: a generator call that fails, a name listed twice
bpk::cells::add tbad_tgate_narrow  bpk::tgate -wn 0.1 -wp 2.0
bpk::cells::add tgate_n1p0_p2p0_l0p15  bpk::tgate -wn 1.0 -wp 2.0
