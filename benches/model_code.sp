* Coqlo model fixture: code pins that follow one voltage source

* A DC sweep or an alter of CODE reaches every code without a reset. At a
* whole code each pin is at 0 or VDD through 1 kOhm, as bench_code drives it.
.func selected(x, first, last) = max(0, min(1, min(x-first+1, last-x+1)))
.subckt swept_code CODE SEL_C0 SEL_C1 SEL_C2 SEL_C3 SEL_C4 SEL_C5 SEL_C6 SEL_C7
+ SEL_F0 SEL_F1 SEL_F2 SEL_F3 SEL_F4 SEL_F5 SEL_F6 SEL_F7
Bc0 c0 0 V=vdd*selected(v(code), 0, 7)
Bc1 c1 0 V=vdd*selected(v(code), 8, 15)
Bc2 c2 0 V=vdd*selected(v(code), 16, 23)
Bc3 c3 0 V=vdd*selected(v(code), 24, 31)
Bc4 c4 0 V=vdd*selected(v(code), 32, 39)
Bc5 c5 0 V=vdd*selected(v(code), 40, 47)
Bc6 c6 0 V=vdd*selected(v(code), 48, 55)
Bc7 c7 0 V=vdd*selected(v(code), 56, 63)
Bf0 f0 0 V=vdd*(selected(v(code), 0, 0)+selected(v(code), 8, 8)+selected(v(code), 16, 16)+selected(v(code), 24, 24)
+ + selected(v(code), 32, 32)+selected(v(code), 40, 40)+selected(v(code), 48, 48)+selected(v(code), 56, 56))
Bf1 f1 0 V=vdd*(selected(v(code), 1, 1)+selected(v(code), 9, 9)+selected(v(code), 17, 17)+selected(v(code), 25, 25)
+ + selected(v(code), 33, 33)+selected(v(code), 41, 41)+selected(v(code), 49, 49)+selected(v(code), 57, 57))
Bf2 f2 0 V=vdd*(selected(v(code), 2, 2)+selected(v(code), 10, 10)+selected(v(code), 18, 18)+selected(v(code), 26, 26)
+ + selected(v(code), 34, 34)+selected(v(code), 42, 42)+selected(v(code), 50, 50)+selected(v(code), 58, 58))
Bf3 f3 0 V=vdd*(selected(v(code), 3, 3)+selected(v(code), 11, 11)+selected(v(code), 19, 19)+selected(v(code), 27, 27)
+ + selected(v(code), 35, 35)+selected(v(code), 43, 43)+selected(v(code), 51, 51)+selected(v(code), 59, 59))
Bf4 f4 0 V=vdd*(selected(v(code), 4, 4)+selected(v(code), 12, 12)+selected(v(code), 20, 20)+selected(v(code), 28, 28)
+ + selected(v(code), 36, 36)+selected(v(code), 44, 44)+selected(v(code), 52, 52)+selected(v(code), 60, 60))
Bf5 f5 0 V=vdd*(selected(v(code), 5, 5)+selected(v(code), 13, 13)+selected(v(code), 21, 21)+selected(v(code), 29, 29)
+ + selected(v(code), 37, 37)+selected(v(code), 45, 45)+selected(v(code), 53, 53)+selected(v(code), 61, 61))
Bf6 f6 0 V=vdd*(selected(v(code), 6, 6)+selected(v(code), 14, 14)+selected(v(code), 22, 22)+selected(v(code), 30, 30)
+ + selected(v(code), 38, 38)+selected(v(code), 46, 46)+selected(v(code), 54, 54)+selected(v(code), 62, 62))
Bf7 f7 0 V=vdd*(selected(v(code), 7, 7)+selected(v(code), 15, 15)+selected(v(code), 23, 23)+selected(v(code), 31, 31)
+ + selected(v(code), 39, 39)+selected(v(code), 47, 47)+selected(v(code), 55, 55)+selected(v(code), 63, 63))
Rc0 c0 SEL_C0 1k
Rc1 c1 SEL_C1 1k
Rc2 c2 SEL_C2 1k
Rc3 c3 SEL_C3 1k
Rc4 c4 SEL_C4 1k
Rc5 c5 SEL_C5 1k
Rc6 c6 SEL_C6 1k
Rc7 c7 SEL_C7 1k
Rf0 f0 SEL_F0 1k
Rf1 f1 SEL_F1 1k
Rf2 f2 SEL_F2 1k
Rf3 f3 SEL_F3 1k
Rf4 f4 SEL_F4 1k
Rf5 f5 SEL_F5 1k
Rf6 f6 SEL_F6 1k
Rf7 f7 SEL_F7 1k
.ends
