* ------------------------------------------------------------------------------
* pins.inc  static code and trim pins through 1 kohm
* ------------------------------------------------------------------------------
* Expects the parameters code, fstrim and baltrim. Bit k of a value x is
* floor(x/2^k) - 2*floor(x/2^(k+1)).


vcode0 code0s 0 {vdd*(floor(code/1)   - 2*floor(code/2))}
vcode1 code1s 0 {vdd*(floor(code/2)   - 2*floor(code/4))}
vcode2 code2s 0 {vdd*(floor(code/4)   - 2*floor(code/8))}
vcode3 code3s 0 {vdd*(floor(code/8)   - 2*floor(code/16))}
vcode4 code4s 0 {vdd*(floor(code/16)  - 2*floor(code/32))}
vcode5 code5s 0 {vdd*(floor(code/32)  - 2*floor(code/64))}
vcode6 code6s 0 {vdd*(floor(code/64)  - 2*floor(code/128))}
vcode7 code7s 0 {vdd*(floor(code/128) - 2*floor(code/256))}
rcode0 code0s code0 1k
rcode1 code1s code1 1k
rcode2 code2s code2 1k
rcode3 code3s code3 1k
rcode4 code4s code4 1k
rcode5 code5s code5 1k
rcode6 code6s code6 1k
rcode7 code7s code7 1k

vfs0 fstrim0s 0 {vdd*(floor(fstrim/1) - 2*floor(fstrim/2))}
vfs1 fstrim1s 0 {vdd*(floor(fstrim/2) - 2*floor(fstrim/4))}
vfs2 fstrim2s 0 {vdd*(floor(fstrim/4) - 2*floor(fstrim/8))}
vfs3 fstrim3s 0 {vdd*(floor(fstrim/8) - 2*floor(fstrim/16))}
rfs0 fstrim0s fstrim0 1k
rfs1 fstrim1s fstrim1 1k
rfs2 fstrim2s fstrim2 1k
rfs3 fstrim3s fstrim3 1k

vbal0 baltrim0s 0 {vdd*(floor(baltrim/1) - 2*floor(baltrim/2))}
vbal1 baltrim1s 0 {vdd*(floor(baltrim/2) - 2*floor(baltrim/4))}
vbal2 baltrim2s 0 {vdd*(floor(baltrim/4) - 2*floor(baltrim/8))}
vbal3 baltrim3s 0 {vdd*(floor(baltrim/8) - 2*floor(baltrim/16))}
rbal0 baltrim0s baltrim0 1k
rbal1 baltrim1s baltrim1 1k
rbal2 baltrim2s baltrim2 1k
rbal3 baltrim3s baltrim3 1k
