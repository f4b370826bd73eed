* Terminal pairs of the sg13_lv devices
* A lone node is taken against VSS, the bulk of every lv device.
set lv_pairs = ( xdut.ep xdut.en rfp rfn xdut.xgm.sp xdut.xgm.sn xdut.vgcm xdut.vbn xdut.vbt xdut.vbtl )
set lv_pairs = ( $lv_pairs xdut.ep,xdut.xgm.sp xdut.en,xdut.xgm.sn rfp,xdut.xgm.sp rfn,xdut.xgm.sn )
set lv_pairs = ( $lv_pairs xdut.ep,rfp xdut.en,rfn xdut.xgm.sp,xdut.vbt xdut.xgm.sn,xdut.vbt )
set lv_pairs = ( $lv_pairs xdut.xbias.nps xdut.xbias.ngs xdut.xbias.nls xdut.xbias.nps,xdut.vbn )
set lv_pairs = ( $lv_pairs xdut.vgcm,xdut.xbias.ngs xdut.xbias.ngs,xdut.vbn xdut.xbias.nls,xdut.vbn )
set lv_pairs = ( $lv_pairs xdut.xreplica.sink xdut.xreplica.vbtd xdut.xreplica.kd xdut.xreplica.sink,xdut.vbt )
set lv_pairs = ( $lv_pairs xdut.xreplica.sink,xdut.vbn xdut.xreplica.kd,xdut.vbn )
set lv_pairs = ( $lv_pairs xdut.xlo.sink xdut.xlo.sink,xdut.vbtl xdut.xlo.t1 xdut.xlo.g1 xdut.xlo.nr xdut.xlo.rs )
set lv_pairs = ( $lv_pairs xdut.xlo.t1,xdut.xlo.g1 xdut.xlo.rs,xdut.vbtl xdut.xlo.nr,xdut.vbtl )
