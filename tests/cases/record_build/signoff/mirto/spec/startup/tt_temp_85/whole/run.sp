* startup: a stand-in deck of the record test (tests/test_datasheet.py writes run.txt beside it)
vdd vdd 0 pwl(0 0 1e-07 {vdd})
ven ens 0 pwl(0 0 2e-08 0 2.01e-08 1.2)
ren ens en 1k
