* mesring with its pad loads

* Device under test and its output loads
XDUT VDD 0 INP INN VREFP VREFN VCM IBIAS CK1 CK2 RST_N TEST DOUTA DOUTB TDOA TDOB TVALID mesring
Cdouta DOUTA 0 20f
Cdoutb DOUTB 0 20f
Ctdoa TDOA 0 20f
Ctdob TDOB 0 20f
Ctvalid TVALID 0 20f
