* Trim pins at the signed code of parameter trim

* Each pin follows the supply, as a driver on vdd would, through 1 kohm. A negative
* code sets the sign pin trim6, and its magnitude sets trim5 to trim0.
etrim6 t6src 0 vdd 0 {trim < 0 ? 1 : 0}
rtrim6 t6src trim6 1k
etrim5 t5src 0 vdd 0 {floor(abs(trim)/32) - 2*floor(abs(trim)/64)}
rtrim5 t5src trim5 1k
etrim4 t4src 0 vdd 0 {floor(abs(trim)/16) - 2*floor(abs(trim)/32)}
rtrim4 t4src trim4 1k
etrim3 t3src 0 vdd 0 {floor(abs(trim)/8) - 2*floor(abs(trim)/16)}
rtrim3 t3src trim3 1k
etrim2 t2src 0 vdd 0 {floor(abs(trim)/4) - 2*floor(abs(trim)/8)}
rtrim2 t2src trim2 1k
etrim1 t1src 0 vdd 0 {floor(abs(trim)/2) - 2*floor(abs(trim)/4)}
rtrim1 t1src trim1 1k
etrim0 t0src 0 vdd 0 {floor(abs(trim)) - 2*floor(abs(trim)/2)}
rtrim0 t0src trim0 1k
