.subckt ind_2n OUTP OUTN CT
* Q of 10 at 2.44 GHz as series loss, 1.53 ohm a half
lp OUTP np 1n
rp np CT 1.53
ln OUTN nn 1n
rn nn CT 1.53
.ends
