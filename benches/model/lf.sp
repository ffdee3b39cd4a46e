* Filters, cal ties and vm
* The deck prints raw node voltages, and build/bin/params lf turns them into R and C. The
* filters are linear, so a few operating points and one AC point each fix every R and C.
.include header.spice
.include cells.spice
.option abstol=1e-11
.csparam vddv={vdd}
Vdd vdd 0 {vdd}

* cal levels
Vclo clo 0 0
Vchi chi 0 {vdd}
xblo 0 vdd clo cal0 BUFx2_ASAP7_75t_R
xbhi 0 vdd chi cal1 BUFx2_ASAP7_75t_R

* vm as in the loop, cal low
xb   vdd 0 nb pb bias
xm   vdd 0 inm vfm vmref cal0 vm lf_fine
xdbm vdd 0 nb vmref vm dumpbuf

* fine filter, cal low, own supply
Vda  vda 0 {vdd} ac 0
Iin  0 ina dc 0 ac 1
Ivf  0 vfa dc 0
xa   vda 0 ina vfa vmrefa cal0 vma lf_fine
Vvma vma 0 {vdd/2}

* fine filter, supply AC into vq
Vdb  vdb 0 {vdd} ac 1
xq   vdb 0 inb vfb vmrefb cal0 vmb lf_fine
Vvmb vmb 0 {vdd/2}

* fine cal tie, in held at vm
Vint int 0 {vdd/2}
Itie 0 vft dc 0
xt   vdd 0 int vft vmreft cal1 vmt lf_fine
Vvmt vmt 0 {vdd/2}

* coarse tie
Itc  0 vct dc 0
xct  vct 0 cal1 vmc lf_coarse
Vvmc vmc 0 {vdd/2}

* coarse capacitor, 1 Tohm DC path to vm
Icc  0 vcc dc 0 ac 1
Rcc  vcc vmc 1e12
xcc  vcc 0 cal0 vmc lf_coarse

.control
set noaskquit
* hold every test vm at the measured vm
op
let vmv = v(vm)
echo "lf_vm = $&vmv"
alter Vvma dc = $&vmv
alter Vvmb dc = $&vmv
alter Vvmt dc = $&vmv
alter Vvmc dc = $&vmv
* Vint 1 uV off vm: with both ends of in's tie at one ideal voltage its Vds is exactly 0, and
* the matrix is singular (ntip) at tt
let vint = vmv + 1e-6
alter Vint dc = $&vint

* operating points at zero test current
op
let vdd0 = v(vda)
let idd0 = -i(Vda)
let vq0 = v(xa.vq)
let vin0 = v(ina)
let vf0 = v(vfa)
let vft0 = v(vft)
let vct0 = v(vct)
echo "lf_vdd = $&vdd0"
echo "lf_idd0 = $&idd0"
echo "lf_vq0 = $&vq0"
echo "lf_vin0 = $&vin0"
echo "lf_vf0 = $&vf0"
echo "lf_vft0 = $&vft0"
echo "lf_vct0 = $&vct0"

* 1 uA steps into in, then vf
alter Iin dc = 1u
op
let vq1 = v(xa.vq)
let vin1 = v(ina)
echo "lf_iin = 1e-6"
echo "lf_vq1 = $&vq1"
echo "lf_vin1 = $&vin1"
alter Iin dc = 0
alter Ivf dc = 1u
alter Itie dc = 1u
alter Itc dc = 1u
op
let vin2 = v(ina)
let vf2 = v(vfa)
let vft2 = v(vft)
let vct2 = v(vct)
echo "lf_itest = 1e-6"
echo "lf_vin2 = $&vin2"
echo "lf_vf2 = $&vf2"
echo "lf_vft2 = $&vft2"
echo "lf_vct2 = $&vct2"
alter Ivf dc = 0
alter Itie dc = 0
alter Itc dc = 0

* AC at 100 kHz (vq) and 100 MHz (C1, C3, Cc)
ac lin 1 100k 100k
let hq = v(xq.vq)
let hqr = real(hq)
let hqi = imag(hq)
echo "lf_fq = 1e5"
echo "lf_hq_re = $&hqr"
echo "lf_hq_im = $&hqi"
ac lin 1 100meg 100meg
let zin = v(ina)
let zinr = real(zin)
let zini = imag(zin)
let zq = v(xa.vq)
let zqr = real(zq)
let zqi = imag(zq)
let zf = v(vfa)
let zfr = real(zf)
let zfi = imag(zf)
let zc = v(vcc)
let zcr = real(zc)
let zci = imag(zc)
echo "lf_fac = 1e8"
echo "lf_zin_re = $&zinr"
echo "lf_zin_im = $&zini"
echo "lf_zq_re = $&zqr"
echo "lf_zq_im = $&zqi"
echo "lf_zf_re = $&zfr"
echo "lf_zf_im = $&zfi"
echo "lf_zc_re = $&zcr"
echo "lf_zc_im = $&zci"
echo "lf_done = 1"
.endc
.end
