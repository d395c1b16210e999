# A corner table whose slow corner has lost its process
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"
