# Logic bench: the ref clock stopped after the first case

cocotb ends every task that a test started when the test ends, including the ref clock. The second
case then ran with ref stopped: the RTL sat in reset and every check after the first case failed.

Fix: each case starts its own clock on the next 10 ns boundary when the previous one has ended, so
ref's rising edges stay on the model's reference edges (multiples of 10 ns from the model's start).
