* operating point of opamp in the unity-gain follower, every device and node written to oppoint.txt
Xdut inp out out vdd vss opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 {vcm}
cout out 0 {cload}

* corner conditions, so that the reader can tell one run folder from another
btemp temp 0 v=temper
.csparam bench_vcm = {vcm}
.csparam bench_cload = {cload}

.control
op

echo "bench vcm $&bench_vcm" > oppoint.txt
echo "bench cload $&bench_cload" >> oppoint.txt
echo "bench temp $&v(temp)" >> oppoint.txt
let value = -i(vdd)
echo "source vdd $&value" >> oppoint.txt

* nodes of the follower, opamp and bias
echo "node vdd $&v(vdd)" >> oppoint.txt
echo "node vss $&v(vss)" >> oppoint.txt
echo "node inp $&v(inp)" >> oppoint.txt
echo "node inn $&v(out)" >> oppoint.txt
echo "node out $&v(out)" >> oppoint.txt
foreach name vbp vbn vbn1 vbn2 vbp2 vpf vnf t x1 x2 y1 y2 gp1 gn1 gp gn
  let value = v(xdut.$name)
  echo "node $name $&value" >> oppoint.txt
  unlet value
end
foreach name rb st pa nb
  let value = v(xdut.xbias.$name)
  echo "node $name $&value" >> oppoint.txt
  unlet value
end

* devices by their instance path below xdut
* each value is unset once printed, so that one that cannot be read prints empty rather than the last
foreach name xmt xm7 xm8 xm9 xm10 xmfp1 xmfp xmop xpair.xm1 xpair.xm2 xbias.xmb3 xbias.xmb4 xbias.xms1 xbias.xmpb1 xbias.xmpb2 xbias.xmpb3 xbias.xmopr xbias.xmfpr xbias.xmpb5
  foreach figure id isub gm gds vgs vds vbs vdsat vth
    let value = @m.xdut.{$name}.msky130_fd_pr__pfet_g5v0d10v5[{$figure}]
    echo "device $name $figure $&value" >> oppoint.txt
    unlet value
  end
end
foreach name xm3 xm4 xm5 xm6 xmfn1 xmfn xmon xbias.xmb1 xbias.xmb2 xbias.xms2 xbias.xms3 xbias.xmnb1 xbias.xmnb2 xbias.xmnb3 xbias.xmnb4 xbias.xmfnr xbias.xmonr
  foreach figure id isub gm gds vgs vds vbs vdsat vth
    let value = @m.xdut.{$name}.msky130_fd_pr__nfet_g5v0d10v5[{$figure}]
    echo "device $name $figure $&value" >> oppoint.txt
    unlet value
  end
end

echo "end" >> oppoint.txt
.endc
.end
