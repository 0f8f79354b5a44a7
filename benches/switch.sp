Bias switch with the body load of the 4 by 8 FIFO's leaves
* Written by python3 -m embias.study.switchbench deck from the leaf GDS; make update-views refreshes the committed copy.
.param sleep_level=0
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvrbn vrbn 0 {vrbn}
Vvrbp vrbp 0 {vrbp}
Vsleep sleep 0 dc {sleep_level*vdd} pwl(0 0 5n 0 5.1n {vdd} 300n {vdd} 300.1n 0)
Xswitch sleep vbn vbp vdd vss vrbn vrbp embias_biasswitch
* LOAD
Xload_c2reset_1 vss vss vdd load_reset_q vdd vss vbn vbp embias_c2reset_1 m=64
Xload_inv_1 vss load_inv_y vdd vss vbn vbp embias_inv_1 m=72
Xload_nand2_1 vss vss load_nand_y vdd vss vbn vbp embias_nand2_1 m=32
Xload_c2keeper_1 vss vss load_keeper_q vdd vss vbn vbp embias_c2keeper_1 m=24
Xwell_0 vbn vbp dpwdnw aw=1.51219e-10 pw=0.00017254
Xwell_1 vbn vbp dpwdnw aw=1.51219e-10 pw=0.00017254
Xwell_2 vbn vbp dpwdnw aw=1.51219e-10 pw=0.00017254
Xwell_3 vbn vbp dpwdnw aw=1.51219e-10 pw=0.00017254
Xwell_4 vbn vbp dpwdnw aw=1.51219e-10 pw=0.00017254
Xwell_5 vbn vbp dpwdnw aw=1.51219e-10 pw=0.00017254
Xwell_6 vbn vbp dpwdnw aw=1.51219e-10 pw=0.00017254
Xwell_7 vbn vbp dpwdnw aw=1.51219e-10 pw=0.00017254
Xtub_0 vbp 0 ddnwpsub ab=3.52236e-09 pb=0.00025536
* STEP GRID
Vgrid grid 0 pwl(0n 0m 5n 0m 5.05n 1m 5.1n 0m 5.15n 1m 5.2n 0m 5.25n 1m 5.3n 0m 5.35n 1m 5.4n 0m 5.45n 1m 5.5n 0m 5.55n 1m 5.6n 0m 5.65n 1m 5.7n 0m 5.75n 1m 5.8n 0m 5.85n 1m 5.9n 0m 5.95n 1m 6n 0m 6.05n 1m 6.1n 0m 6.15n 1m 6.2n 0m 6.25n 1m 6.3n 0m 6.35n 1m 6.4n 0m 6.45n 1m 6.5n 0m 6.55n 1m 6.6n 0m 6.65n 1m 6.7n 0m 6.75n 1m 6.8n 0m 6.85n 1m 6.9n 0m 6.95n 1m 7n 0m 7.05n 1m 7.1n 0m 7.15n 1m 7.2n 0m 7.25n 1m 7.3n 0m 7.35n 1m 7.4n 0m 7.45n 1m 7.5n 0m 7.55n 1m 7.6n 0m 7.65n 1m 7.7n 0m 7.75n 1m 7.8n 0m 7.85n 1m 7.9n 0m 7.95n 1m 8n 0m 8.05n 1m 8.1n 0m 8.15n 1m 8.2n 0m 8.25n 1m 8.3n 0m 8.35n 1m 8.4n 0m 8.45n 1m 8.5n 0m 8.55n 1m 8.6n 0m 8.65n 1m 8.7n 0m 8.75n 1m 8.8n 0m 8.85n 1m 8.9n 0m 8.95n 1m 9n 0m 9.05n 1m 9.1n 0m 9.15n 1m 9.2n 0m 9.25n 1m 9.3n 0m 9.35n 1m 9.4n 0m 9.45n 1m 9.5n 0m 9.55n 1m 9.6n 0m 9.65n 1m 9.7n 0m 9.75n 1m 9.8n 0m 9.85n 1m 9.9n 0m 9.95n 1m 10n 0m 10.05n 1m 10.1n 0m 10.15n 1m 10.2n 0m 10.25n 1m 10.3n 0m 10.35n 1m 10.4n 0m 10.45n 1m 10.5n 0m 10.55n 1m 10.6n 0m 10.65n 1m 10.7n 0m 10.75n 1m 10.8n 0m 10.85n 1m 10.9n 0m 10.95n 1m 11n 0m 11.05n 1m 11.1n 0m 11.15n 1m 11.2n 0m 11.25n 1m 11.3n 0m 11.35n 1m 11.4n 0m 11.45n 1m 11.5n 0m 11.55n 1m 11.6n 0m 11.65n 1m 11.7n 0m 11.75n 1m 11.8n 0m 11.85n 1m 11.9n 0m 11.95n 1m 12n 0m 12.05n 1m 12.1n 0m 12.15n 1m 12.2n 0m 12.25n 1m 12.3n 0m 12.35n 1m 12.4n 0m 12.45n 1m 12.5n 0m 12.55n 1m 12.6n 0m 12.65n 1m 12.7n 0m 12.75n 1m 12.8n 0m 12.85n 1m 12.9n 0m 12.95n 1m 13n 0m 13.05n 1m 13.1n 0m 13.15n 1m 13.2n 0m 13.25n 1m 13.3n 0m 13.35n 1m 13.4n 0m 13.45n 1m 13.5n 0m 13.55n 1m 13.6n 0m 13.65n 1m 13.7n 0m 13.75n 1m 13.8n 0m 13.85n 1m 13.9n 0m 13.95n 1m 14n 0m 14.05n 1m 14.1n 0m 14.15n 1m 14.2n 0m 14.25n 1m 14.3n 0m 14.35n 1m 14.4n 0m 14.45n 1m 14.5n 0m 14.55n 1m 14.6n 0m 14.65n 1m 14.7n 0m 14.75n 1m 14.8n 0m 14.85n 1m 14.9n 0m 14.95n 1m 15n 0m 15.05n 1m 15.1n 0m 15.15n 1m 15.2n 0m 15.25n 1m 15.3n 0m 15.35n 1m 15.4n 0m 15.45n 1m 15.5n 0m 15.55n 1m 15.6n 0m 15.65n 1m 15.7n 0m 15.75n 1m 15.8n 0m 15.85n 1m 15.9n 0m 15.95n 1m 16n 0m 16.05n 1m 16.1n 0m 16.15n 1m 16.2n 0m 16.25n 1m 16.3n 0m 16.35n 1m 16.4n 0m 16.45n 1m 16.5n 0m 16.55n 1m 16.6n 0m 16.65n 1m 16.7n 0m 16.75n 1m 16.8n 0m 16.85n 1m 16.9n 0m 16.95n 1m 17n 0m 17.05n 1m 17.1n 0m 17.15n 1m 17.2n 0m 17.25n 1m 17.3n 0m 17.35n 1m 17.4n 0m 17.45n 1m 17.5n 0m 17.55n 1m 17.6n 0m 17.65n 1m 17.7n 0m 17.75n 1m 17.8n 0m 17.85n 1m 17.9n 0m 17.95n 1m 18n 0m 18.05n 1m 18.1n 0m 18.15n 1m 18.2n 0m 18.25n 1m 18.3n 0m 18.35n 1m 18.4n 0m 18.45n 1m 18.5n 0m 18.55n 1m 18.6n 0m 18.65n 1m 18.7n 0m 18.75n 1m 18.8n 0m 18.85n 1m 18.9n 0m 18.95n 1m 19n 0m 19.05n 1m 19.1n 0m 19.15n 1m 19.2n 0m 19.25n 1m 19.3n 0m 19.35n 1m 19.4n 0m 19.45n 1m 19.5n 0m 19.55n 1m 19.6n 0m 19.65n 1m 19.7n 0m 19.75n 1m 19.8n 0m 19.85n 1m 19.9n 0m 19.95n 1m 20n 0m 20.05n 1m 20.1n 0m 20.15n 1m 20.2n 0m 20.25n 1m 20.3n 0m 20.35n 1m 20.4n 0m 20.45n 1m 20.5n 0m 20.55n 1m 20.6n 0m 20.65n 1m 20.7n 0m 20.75n 1m 20.8n 0m 20.85n 1m 20.9n 0m 20.95n 1m 21n 0m 21.05n 1m 21.1n 0m 21.15n 1m 21.2n 0m 21.25n 1m 21.3n 0m 21.35n 1m 21.4n 0m 21.45n 1m 21.5n 0m 21.55n 1m 21.6n 0m 21.65n 1m 21.7n 0m 21.75n 1m 21.8n 0m 21.85n 1m 21.9n 0m 21.95n 1m 22n 0m 22.05n 1m 22.1n 0m 22.15n 1m 22.2n 0m 22.25n 1m 22.3n 0m 22.35n 1m 22.4n 0m 22.45n 1m 22.5n 0m 22.55n 1m 22.6n 0m 22.65n 1m 22.7n 0m 22.75n 1m 22.8n 0m 22.85n 1m 22.9n 0m 22.95n 1m 23n 0m 23.05n 1m 23.1n 0m 23.15n 1m 23.2n 0m 23.25n 1m 23.3n 0m 23.35n 1m 23.4n 0m 23.45n 1m 23.5n 0m 23.55n 1m 23.6n 0m 23.65n 1m 23.7n 0m 23.75n 1m 23.8n 0m 23.85n 1m 23.9n 0m 23.95n 1m 24n 0m 24.05n 1m 24.1n 0m 24.15n 1m 24.2n 0m 24.25n 1m 24.3n 0m 24.35n 1m 24.4n 0m 24.45n 1m 24.5n 0m 24.55n 1m 24.6n 0m 24.65n 1m 24.7n 0m 24.75n 1m 24.8n 0m 24.85n 1m 24.9n 0m 24.95n 1m 25n 0m 300n 0m 300.05n 1m 300.1n 0m 300.15n 1m 300.2n 0m 300.25n 1m 300.3n 0m 300.35n 1m 300.4n 0m 300.45n 1m 300.5n 0m 300.55n 1m 300.6n 0m 300.65n 1m 300.7n 0m 300.75n 1m 300.8n 0m 300.85n 1m 300.9n 0m 300.95n 1m 301n 0m 301.05n 1m 301.1n 0m 301.15n 1m 301.2n 0m 301.25n 1m 301.3n 0m 301.35n 1m 301.4n 0m 301.45n 1m 301.5n 0m 301.55n 1m 301.6n 0m 301.65n 1m 301.7n 0m 301.75n 1m 301.8n 0m 301.85n 1m 301.9n 0m 301.95n 1m 302n 0m 302.05n 1m 302.1n 0m 302.15n 1m 302.2n 0m 302.25n 1m 302.3n 0m 302.35n 1m 302.4n 0m 302.45n 1m 302.5n 0m 302.55n 1m 302.6n 0m 302.65n 1m 302.7n 0m 302.75n 1m 302.8n 0m 302.85n 1m 302.9n 0m 302.95n 1m 303n 0m 303.05n 1m 303.1n 0m 303.15n 1m 303.2n 0m 303.25n 1m 303.3n 0m 303.35n 1m 303.4n 0m 303.45n 1m 303.5n 0m 303.55n 1m 303.6n 0m 303.65n 1m 303.7n 0m 303.75n 1m 303.8n 0m 303.85n 1m 303.9n 0m 303.95n 1m 304n 0m 304.05n 1m 304.1n 0m 304.15n 1m 304.2n 0m 304.25n 1m 304.3n 0m 304.35n 1m 304.4n 0m 304.45n 1m 304.5n 0m 304.55n 1m 304.6n 0m 304.65n 1m 304.7n 0m 304.75n 1m 304.8n 0m 304.85n 1m 304.9n 0m 304.95n 1m 305n 0m 305.05n 1m 305.1n 0m 305.15n 1m 305.2n 0m 305.25n 1m 305.3n 0m 305.35n 1m 305.4n 0m 305.45n 1m 305.5n 0m 305.55n 1m 305.6n 0m 305.65n 1m 305.7n 0m 305.75n 1m 305.8n 0m 305.85n 1m 305.9n 0m 305.95n 1m 306n 0m 306.05n 1m 306.1n 0m 306.15n 1m 306.2n 0m 306.25n 1m 306.3n 0m 306.35n 1m 306.4n 0m 306.45n 1m 306.5n 0m 306.55n 1m 306.6n 0m 306.65n 1m 306.7n 0m 306.75n 1m 306.8n 0m 306.85n 1m 306.9n 0m 306.95n 1m 307n 0m 307.05n 1m 307.1n 0m 307.15n 1m 307.2n 0m 307.25n 1m 307.3n 0m 307.35n 1m 307.4n 0m 307.45n 1m 307.5n 0m 307.55n 1m 307.6n 0m 307.65n 1m 307.7n 0m 307.75n 1m 307.8n 0m 307.85n 1m 307.9n 0m 307.95n 1m 308n 0m 308.05n 1m 308.1n 0m 308.15n 1m 308.2n 0m 308.25n 1m 308.3n 0m 308.35n 1m 308.4n 0m 308.45n 1m 308.5n 0m 308.55n 1m 308.6n 0m 308.65n 1m 308.7n 0m 308.75n 1m 308.8n 0m 308.85n 1m 308.9n 0m 308.95n 1m 309n 0m 309.05n 1m 309.1n 0m 309.15n 1m 309.2n 0m 309.25n 1m 309.3n 0m 309.35n 1m 309.4n 0m 309.45n 1m 309.5n 0m 309.55n 1m 309.6n 0m 309.65n 1m 309.7n 0m 309.75n 1m 309.8n 0m 309.85n 1m 309.9n 0m 309.95n 1m 310n 0m 310.05n 1m 310.1n 0m 310.15n 1m 310.2n 0m 310.25n 1m 310.3n 0m 310.35n 1m 310.4n 0m 310.45n 1m 310.5n 0m 310.55n 1m 310.6n 0m 310.65n 1m 310.7n 0m 310.75n 1m 310.8n 0m 310.85n 1m 310.9n 0m 310.95n 1m 311n 0m 311.05n 1m 311.1n 0m 311.15n 1m 311.2n 0m 311.25n 1m 311.3n 0m 311.35n 1m 311.4n 0m 311.45n 1m 311.5n 0m 311.55n 1m 311.6n 0m 311.65n 1m 311.7n 0m 311.75n 1m 311.8n 0m 311.85n 1m 311.9n 0m 311.95n 1m 312n 0m 312.05n 1m 312.1n 0m 312.15n 1m 312.2n 0m 312.25n 1m 312.3n 0m 312.35n 1m 312.4n 0m 312.45n 1m 312.5n 0m 312.55n 1m 312.6n 0m 312.65n 1m 312.7n 0m 312.75n 1m 312.8n 0m 312.85n 1m 312.9n 0m 312.95n 1m 313n 0m 313.05n 1m 313.1n 0m 313.15n 1m 313.2n 0m 313.25n 1m 313.3n 0m 313.35n 1m 313.4n 0m 313.45n 1m 313.5n 0m 313.55n 1m 313.6n 0m 313.65n 1m 313.7n 0m 313.75n 1m 313.8n 0m 313.85n 1m 313.9n 0m 313.95n 1m 314n 0m 314.05n 1m 314.1n 0m 314.15n 1m 314.2n 0m 314.25n 1m 314.3n 0m 314.35n 1m 314.4n 0m 314.45n 1m 314.5n 0m 314.55n 1m 314.6n 0m 314.65n 1m 314.7n 0m 314.75n 1m 314.8n 0m 314.85n 1m 314.9n 0m 314.95n 1m 315n 0m 315.05n 1m 315.1n 0m 315.15n 1m 315.2n 0m 315.25n 1m 315.3n 0m 315.35n 1m 315.4n 0m 315.45n 1m 315.5n 0m 315.55n 1m 315.6n 0m 315.65n 1m 315.7n 0m 315.75n 1m 315.8n 0m 315.85n 1m 315.9n 0m 315.95n 1m 316n 0m 316.05n 1m 316.1n 0m 316.15n 1m 316.2n 0m 316.25n 1m 316.3n 0m 316.35n 1m 316.4n 0m 316.45n 1m 316.5n 0m 316.55n 1m 316.6n 0m 316.65n 1m 316.7n 0m 316.75n 1m 316.8n 0m 316.85n 1m 316.9n 0m 316.95n 1m 317n 0m 317.05n 1m 317.1n 0m 317.15n 1m 317.2n 0m 317.25n 1m 317.3n 0m 317.35n 1m 317.4n 0m 317.45n 1m 317.5n 0m 317.55n 1m 317.6n 0m 317.65n 1m 317.7n 0m 317.75n 1m 317.8n 0m 317.85n 1m 317.9n 0m 317.95n 1m 318n 0m 318.05n 1m 318.1n 0m 318.15n 1m 318.2n 0m 318.25n 1m 318.3n 0m 318.35n 1m 318.4n 0m 318.45n 1m 318.5n 0m 318.55n 1m 318.6n 0m 318.65n 1m 318.7n 0m 318.75n 1m 318.8n 0m 318.85n 1m 318.9n 0m 318.95n 1m 319n 0m 319.05n 1m 319.1n 0m 319.15n 1m 319.2n 0m 319.25n 1m 319.3n 0m 319.35n 1m 319.4n 0m 319.45n 1m 319.5n 0m 319.55n 1m 319.6n 0m 319.65n 1m 319.7n 0m 319.75n 1m 319.8n 0m 319.85n 1m 319.9n 0m 319.95n 1m 320n 0m 320.05n 1m 320.1n 0m 320.15n 1m 320.2n 0m 320.25n 1m 320.3n 0m 320.35n 1m 320.4n 0m 320.45n 1m 320.5n 0m 320.55n 1m 320.6n 0m 320.65n 1m 320.7n 0m 320.75n 1m 320.8n 0m 320.85n 1m 320.9n 0m 320.95n 1m 321n 0m 321.05n 1m 321.1n 0m 321.15n 1m 321.2n 0m 321.25n 1m 321.3n 0m 321.35n 1m 321.4n 0m 321.45n 1m 321.5n 0m 321.55n 1m 321.6n 0m 321.65n 1m 321.7n 0m 321.75n 1m 321.8n 0m 321.85n 1m 321.9n 0m 321.95n 1m 322n 0m 322.05n 1m 322.1n 0m 322.15n 1m 322.2n 0m 322.25n 1m 322.3n 0m 322.35n 1m 322.4n 0m 322.45n 1m 322.5n 0m 322.55n 1m 322.6n 0m 322.65n 1m 322.7n 0m 322.75n 1m 322.8n 0m 322.85n 1m 322.9n 0m 322.95n 1m 323n 0m 323.05n 1m 323.1n 0m 323.15n 1m 323.2n 0m 323.25n 1m 323.3n 0m 323.35n 1m 323.4n 0m 323.45n 1m 323.5n 0m 323.55n 1m 323.6n 0m 323.65n 1m 323.7n 0m 323.75n 1m 323.8n 0m 323.85n 1m 323.9n 0m 323.95n 1m 324n 0m 324.05n 1m 324.1n 0m 324.15n 1m 324.2n 0m 324.25n 1m 324.3n 0m 324.35n 1m 324.4n 0m 324.45n 1m 324.5n 0m 324.55n 1m 324.6n 0m 324.65n 1m 324.7n 0m 324.75n 1m 324.8n 0m 324.85n 1m 324.9n 0m 324.95n 1m 325n 0m 325.05n 1m 325.1n 0m 325.15n 1m 325.2n 0m 325.25n 1m 325.3n 0m 325.35n 1m 325.4n 0m 325.45n 1m 325.5n 0m 325.55n 1m 325.6n 0m 325.65n 1m 325.7n 0m 325.75n 1m 325.8n 0m 325.85n 1m 325.9n 0m 325.95n 1m 326n 0m 326.05n 1m 326.1n 0m 326.15n 1m 326.2n 0m 326.25n 1m 326.3n 0m 326.35n 1m 326.4n 0m 326.45n 1m 326.5n 0m 326.55n 1m 326.6n 0m 326.65n 1m 326.7n 0m 326.75n 1m 326.8n 0m 326.85n 1m 326.9n 0m 326.95n 1m 327n 0m 327.05n 1m 327.1n 0m 327.15n 1m 327.2n 0m 327.25n 1m 327.3n 0m 327.35n 1m 327.4n 0m 327.45n 1m 327.5n 0m 327.55n 1m 327.6n 0m 327.65n 1m 327.7n 0m 327.75n 1m 327.8n 0m 327.85n 1m 327.9n 0m 327.95n 1m 328n 0m 328.05n 1m 328.1n 0m 328.15n 1m 328.2n 0m 328.25n 1m 328.3n 0m 328.35n 1m 328.4n 0m 328.45n 1m 328.5n 0m 328.55n 1m 328.6n 0m 328.65n 1m 328.7n 0m 328.75n 1m 328.8n 0m 328.85n 1m 328.9n 0m 328.95n 1m 329n 0m 329.05n 1m 329.1n 0m 329.15n 1m 329.2n 0m 329.25n 1m 329.3n 0m 329.35n 1m 329.4n 0m 329.45n 1m 329.5n 0m 329.55n 1m 329.6n 0m 329.65n 1m 329.7n 0m 329.75n 1m 329.8n 0m 329.85n 1m 329.9n 0m 329.95n 1m 330n 0m 330.05n 1m 330.1n 0m 330.15n 1m 330.2n 0m 330.25n 1m 330.3n 0m 330.35n 1m 330.4n 0m 330.45n 1m 330.5n 0m 330.55n 1m 330.6n 0m 330.65n 1m 330.7n 0m 330.75n 1m 330.8n 0m 330.85n 1m 330.9n 0m 330.95n 1m 331n 0m 331.05n 1m 331.1n 0m 331.15n 1m 331.2n 0m 331.25n 1m 331.3n 0m 331.35n 1m 331.4n 0m 331.45n 1m 331.5n 0m 331.55n 1m 331.6n 0m 331.65n 1m 331.7n 0m 331.75n 1m 331.8n 0m 331.85n 1m 331.9n 0m 331.95n 1m 332n 0m 332.05n 1m 332.1n 0m 332.15n 1m 332.2n 0m 332.25n 1m 332.3n 0m 332.35n 1m 332.4n 0m 332.45n 1m 332.5n 0m 332.55n 1m 332.6n 0m 332.65n 1m 332.7n 0m 332.75n 1m 332.8n 0m 332.85n 1m 332.9n 0m 332.95n 1m 333n 0m 333.05n 1m 333.1n 0m 333.15n 1m 333.2n 0m 333.25n 1m 333.3n 0m 333.35n 1m 333.4n 0m 333.45n 1m 333.5n 0m 333.55n 1m 333.6n 0m 333.65n 1m 333.7n 0m 333.75n 1m 333.8n 0m 333.85n 1m 333.9n 0m 333.95n 1m 334n 0m 334.05n 1m 334.1n 0m 334.15n 1m 334.2n 0m 334.25n 1m 334.3n 0m 334.35n 1m 334.4n 0m 334.45n 1m 334.5n 0m 334.55n 1m 334.6n 0m 334.65n 1m 334.7n 0m 334.75n 1m 334.8n 0m 334.85n 1m 334.9n 0m 334.95n 1m 335n 0m 335.05n 1m 335.1n 0m 335.15n 1m 335.2n 0m 335.25n 1m 335.3n 0m 335.35n 1m 335.4n 0m 335.45n 1m 335.5n 0m 335.55n 1m 335.6n 0m 335.65n 1m 335.7n 0m 335.75n 1m 335.8n 0m 335.85n 1m 335.9n 0m 335.95n 1m 336n 0m 336.05n 1m 336.1n 0m 336.15n 1m 336.2n 0m 336.25n 1m 336.3n 0m 336.35n 1m 336.4n 0m 336.45n 1m 336.5n 0m 336.55n 1m 336.6n 0m 336.65n 1m 336.7n 0m 336.75n 1m 336.8n 0m 336.85n 1m 336.9n 0m 336.95n 1m 337n 0m 337.05n 1m 337.1n 0m 337.15n 1m 337.2n 0m 337.25n 1m 337.3n 0m 337.35n 1m 337.4n 0m 337.45n 1m 337.5n 0m 337.55n 1m 337.6n 0m 337.65n 1m 337.7n 0m 337.75n 1m 337.8n 0m 337.85n 1m 337.9n 0m 337.95n 1m 338n 0m 338.05n 1m 338.1n 0m 338.15n 1m 338.2n 0m 338.25n 1m 338.3n 0m 338.35n 1m 338.4n 0m 338.45n 1m 338.5n 0m 338.55n 1m 338.6n 0m 338.65n 1m 338.7n 0m 338.75n 1m 338.8n 0m 338.85n 1m 338.9n 0m 338.95n 1m 339n 0m 339.05n 1m 339.1n 0m 339.15n 1m 339.2n 0m 339.25n 1m 339.3n 0m 339.35n 1m 339.4n 0m 339.45n 1m 339.5n 0m 339.55n 1m 339.6n 0m 339.65n 1m 339.7n 0m 339.75n 1m 339.8n 0m 339.85n 1m 339.9n 0m 339.95n 1m 340n 0m)
Rgrid grid 0 1g
.control
set num_threads=1
set filetype=binary
op
write switch_active.raw
alterparam sleep_level=1
reset
op
write switch_standby.raw
alterparam sleep_level=0
reset
tran 1n 380n 0 1n
write switch_transient.raw
.endc
.end
