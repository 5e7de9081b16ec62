* Node sets of the netlist in benches/gate_drive_study_before.spice: schematics/bandgap_ref_nodeset.spice
* at commit 4f2e3a9, kept beside it for the study
* bandgap_ref node sets
*
* Node sets of the running state at 27 C, for an instance named xdut and a
* supply given as .param supply. Each value is a parameter, so that a deck
* can move it with alterparam, to a solution that it has found or to 0 V.
.param bandgap_ref_pgate={supply-1.085} bandgap_ref_pcas={supply-1.506} bandgap_ref_pbias={supply-1.087}
.param bandgap_ref_nbias=0.914 bandgap_ref_sa={supply-0.458} bandgap_ref_sb={supply-0.458}
.param bandgap_ref_sr={supply-0.458} bandgap_ref_si1={supply-0.458} bandgap_ref_si2={supply-0.458}
.param bandgap_ref_st={supply-0.457} bandgap_ref_a=0.667 bandgap_ref_b=0.678 bandgap_ref_tap=0.667
.param bandgap_ref_qb=0.610 bandgap_ref_x=0.726 bandgap_ref_d1=0.725 bandgap_ref_cz=0.726
.param bandgap_ref_tail=1.378 bandgap_ref_r2top=0.864 bandgap_ref_sense=1.223 bandgap_ref_rs=0.836
.param bandgap_ref_sh=1.575 bandgap_ref_kick=0.003
.nodeset v(xdut.pgate)={bandgap_ref_pgate} v(xdut.pcas)={bandgap_ref_pcas} v(xdut.pbias)={bandgap_ref_pbias}
.nodeset v(xdut.nbias)={bandgap_ref_nbias} v(xdut.sa)={bandgap_ref_sa} v(xdut.sb)={bandgap_ref_sb}
.nodeset v(xdut.sr)={bandgap_ref_sr} v(xdut.si1)={bandgap_ref_si1} v(xdut.si2)={bandgap_ref_si2}
.nodeset v(xdut.st)={bandgap_ref_st} v(xdut.a)={bandgap_ref_a} v(xdut.b)={bandgap_ref_b} v(xdut.tap)={bandgap_ref_tap}
.nodeset v(xdut.qb)={bandgap_ref_qb} v(xdut.x)={bandgap_ref_x} v(xdut.d1)={bandgap_ref_d1} v(xdut.cz)={bandgap_ref_cz}
.nodeset v(xdut.tail)={bandgap_ref_tail} v(xdut.r2top)={bandgap_ref_r2top} v(xdut.sense)={bandgap_ref_sense} v(xdut.rs)={bandgap_ref_rs}
.nodeset v(xdut.sh)={bandgap_ref_sh} v(xdut.kick)={bandgap_ref_kick}
.control
set bandgap_ref_nodes = ( pgate pcas pbias nbias sa sb sr si1 si2 st a b tap qb x d1 cz tail r2top sense rs sh kick )
.endc
