** One held random source, whose card the test writes, into a 1 kOhm load
.temp 27
Rload held 0 1k
.end
