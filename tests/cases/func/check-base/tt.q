# corner tt model tt temp x vpwr 1.80
# check-base/tt.q -- written for tests/func.test: clean levels, 0 V and VPWR
sample Q 0 0.0
sample Q 1 0.0
sample Q 2 0.0
sample Q 3 0.0
sample Q 4 1.80
sample Q 5 1.80
sample Q 6 1.80
sample Q 7 1.80
sample Q 8 1.80
sample Q 9 0.0
sample Q 10 1.80
sample Q 11 0.0
sample Q 12 1.80
sample Q 13 0.0
sample Q 14 0.0
sample Q 15 1.80
sample Q 16 1.80
sample Q 17 0.0
