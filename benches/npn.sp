npn13g2_unit: Gummel plot and transit frequency against the bare device

* dut is the cell, ref the schematic's one npn13G2
vbd bd 0 0.8
vcd cd 0 1.3
Xdut cd bd 0 0 npn13g2_unit
vbr br 0 0.8
vcr cr 0 1.3
Xref cr br 0 0 npn13G2 Nx=1

.control
set num_threads=1
option noinit
let ic_now = 0

* gummel plot at vcb = 0
let vbe = 0.65
while vbe < 0.951
  alter vbd dc = vbe
  alter vbr dc = vbe
  alter vcd dc = vbe
  alter vcr dc = vbe
  op
  let ic_dut = -i(vcd)
  let ic_ref = -i(vcr)
  let ib_dut = -i(vbd)
  let ib_ref = -i(vbr)
  echo "gummel vbe $&vbe ic_dut $&ic_dut ic_ref $&ic_ref ib_dut $&ib_dut ib_ref $&ib_ref"
  let vbe = vbe + 0.05
end

alter vbd dc = 0.7
alter vcd dc = 0.7
op
let ic07_ua = -i(vcd) * 1e6
echo "ic07_ua = $&ic07_ua"

* fT as the process specification takes it: |h21| at 40 GHz times 40 GHz,
* at vce = 1.2 V
let vbe = 0.80
while vbe < 1.061
  alter vbd dc = vbe
  alter vbr dc = vbe
  alter vcd dc = 1.2
  alter vcr dc = 1.2
  alter vbd ac = 1
  alter vbr ac = 1
  op
  let ic_now = -i(vcd)
  ac lin 1 40e9 40e9
  let ft_dut = mag(i(vcd) / i(vbd)) * 40e9
  let ft_ref = mag(i(vcr) / i(vbr)) * 40e9
  echo "ft vbe $&vbe ic $&ic_now dut $&ft_dut ref $&ft_ref"
  let vbe = vbe + 0.02
end
.endc
.end
