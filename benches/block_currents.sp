Oshmix supply current of each block in both modes
.include cells/oshmix.sp
.include benches/fixture.sp

.param gm0=0 quad0=0 gm1=0 quad1=0 tsw=1
Venv rf_env 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Device currents keep their names only in a schematic run (--schematic). The extracted
* netlist renumbers its devices, so this deck cannot run on the layout.
set pfet = msky130_fd_pr__pfet_01v8
set nfet = msky130_fd_pr__nfet_01v8
set lvt = msky130_fd_pr__nfet_01v8_lvt
set legs = ( ref ref_step gm gm_step cas sink sink_step lo lo_step buf buf_step inv_gm1 inv_gm2 off_gm inv_quad1 inv_quad2 off_quad )

* The first pass is LP and the second HL, because the mode levels are raised at the end of
* each pass. reset drops the save list, so it is given again after every reset.
foreach mode lp hl
  reset

  * SAVED CURRENTS
  save vdd i(Vsupply) i(Vcoil_p) i(Vcoil_n) @iref[current]
  foreach leg $legs
    save @m.xdut.xbias.xmp_{$leg}.{$pfet}[id]
  end
  foreach side p n
    save @m.xdut.xquad.xmsink_{$side}.{$nfet}[id]
    save @m.xdut.xbuffer.xmfollow_{$side}.{$lvt}[id]
    foreach unit 1 2 3 4
      save @r.xdut.xload.xrload_{$side}{$unit}.rbody[i]
    end
  end

  tran 1p 40n 25n 5p

  * BLOCK SUMS
  let idd = -i(Vsupply)
  let iref = @iref[current]
  let icoil_p = i(Vcoil_p)
  let icoil_n = i(Vcoil_n)
  let ibias = 0 * idd
  foreach leg $legs
    let ibias = ibias + @m.xdut.xbias.xmp_{$leg}.{$pfet}[id]
  end
  let isink = 0 * idd
  let ibuffer = 0 * idd
  let iload = 0 * idd
  foreach side p n
    let isink = isink + @m.xdut.xquad.xmsink_{$side}.{$nfet}[id]
    let ibuffer = ibuffer + @m.xdut.xbuffer.xmfollow_{$side}.{$lvt}[id]
    foreach unit 1 2 3 4
      let iload = iload + @r.xdut.xload.xrload_{$side}{$unit}.rbody[i]
    end
  end
  wrdata block_currents_{$mode}.txt vdd idd iref ibias icoil_p icoil_n isink iload ibuffer
  destroy all

  alterparam gm0=1
  alterparam quad0=1
  alterparam gm1=1
  alterparam quad1=1
end
.endc
.end
