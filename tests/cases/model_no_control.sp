Sutor broken: a bench with no control section
.include hold.inc
.tran 0.1n 600n 0 1n
.end
