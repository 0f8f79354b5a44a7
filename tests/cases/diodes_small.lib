* Two isolation diodes with round numbers for the hand charge

.MODEL dtop D (tnom=27 is=1e-19 cj0=1e-15 m=0.5 vj=1)

.subckt dpwdnw isosub NWell
.params
+aw=1p
+pw=1u
+mf=1
+scaling=1e-6
+pws=pw/scaling
+aws=aw/(scaling*scaling)

dleak isosub NWell dleak_mod area=mf*aws pj=0
dcap isosub NWell dcap_mod area=mf*aws pj=mf*pws-3

.model dleak_mod d tnom=27 level=1 tlevc=0
+is=1e-19
+n=1.02

.model dcap_mod d tnom=27 level=1 tlevc=0
+is=1e-25
+cj=1e-15
+cjsw=1e-16
+mj=0.5
+mjsw=0.5
+vj=1
+php=1

.ends dpwdnw

.subckt ddnwpsub NWell bn
.params
+ab=1p
+pb=1u
+xd=0
+mf=1
+scaling=1e-6
+xds=xd/scaling
+pbs=pb/scaling
+abus=ab/(scaling*scaling)

.if (xds<0.6)
   dedge bn NWell dedge_mod area=mf*pbs pj=mf*pbs
.else
   dwide bn NWell dwide_mod area=mf*abus pj=0
.endif

dbox bn NWell dbox_mod area=mf*abus pj=mf*pbs

.model dedge_mod d tnom=27 level=1 tlevc=0
+is=1e-18
+bv='(-11.7+9.6*ln(xds))'

.model dwide_mod d tnom=27 level=1 tlevc=0
+cj=1

.model dbox_mod d tnom=27 level=1 tlevc=0
+is=1e-25
+cj=1e-16
+mj=0.5
+vj=1
+cjsw='2*1e-16'
+mjsw='0.5+0*xds'
+php=1

.ends ddnwpsub
