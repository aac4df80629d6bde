.subckt coil TANKP TANKN CT
* halves coupled at k = 0.5 make 2 nH differential
lp TANKP lossp 0.6667n
ln lossn TANKN 0.6667n
kcoil lp ln 0.5

* 3.07 ohm total sets q = 10 at 2.44 ghz; both halves read tank, inductor, loss, centre tap
* so a common-mode step at enable gives no differential kick
rp lossp CT 1.535
rn CT lossn 1.535
.ends coil
