* Programmable divider, 4 to 31, four 2/3 cells
.subckt divider vdd vss fin p0 p1 p2 p3 x0 x1 fout

* modulus chain, fout from the first cell
* A word on p and x is taken at the next rising edge of fout and sets the
* division after that one. A jump straight from x = 0 to x = 2 makes that
* division 8 short, because cell 3 starts a cycle late; the loop's steps of at
* most three never make it.
x0 vdd vss fin m1 p0 vdd vdd vss fout vss f1 fout h0 div23
x1 vdd vss f1 m2 p1 vdd vdd vss fout h0 f2 m1 h1 div23
x2 vdd vss f2 m3 p2 vss x0 x1 fout h1 f3 m2 h2 div23
x3 vdd vss f3 vdd p3 vss x1 vss fout h2 f4 m3 h3 div23
.ends divider
