# Logic bench: four seconds of start-up in every simulation

cocotb installs pytest's assertion rewriting for every module imported after it starts. The model's
first call loads numba's cached functions, which imports nearly 300 modules, and rewriting them took
about 4 s of CPU in each simulation (measured with cProfile inside the cocotb test).

Fix: the bench sets `COCOTB_REWRITE_ASSERTION_FILES` to the cocotb module alone. The S1 case alone
went from 5.4 s to under 2 s, and the whole bench runs in about 12 s of CPU.
