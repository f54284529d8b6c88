deck of the test cases
.include macro.spice
.include fixture.spice
xtop a 0 top
.end
