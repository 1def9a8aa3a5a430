* trim_bank
.subckt trim_bank vdd vss t4 t3 t2 t1 t0 pga pgb pda pdb poa pob

* THERMOMETER FOR TRIM[4:3]
* Output switches are PMOS, so each leg is driven by the complement of its enable.
xnor_pa n1 t4 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; on1 = NOR(t4, t3), low enables leg 1
xnor_pb on1 t3 n1 vdd sg13_hv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnor_na on1 t4 vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor_nb on1 t3 vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv4_p on2 t4 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; on2 = NOT t4, low enables leg 2
xinv4_n on2 t4 vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa on3 t4 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; on3 = NAND(t4, t3), low enables leg 3
xnand_pb on3 t3 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnand_na on3 t4 n3 vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnand_nb n3 t3 vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BUFFERS FOR TRIM[2:0]
* A diode leg is enabled while its bit is low, so raising the code shrinks the diode.
xb2a_p b2x t2 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2a_n b2x t2 vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2b_p sw2 b2x vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2b_n sw2 b2x vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1a_p b1x t1 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1a_n b1x t1 vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1b_p sw1 b1x vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1b_n sw1 b1x vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb0a_p b0x t0 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb0a_n b0x t0 vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb0b_p sw0 b0x vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb0b_n sw0 b0x vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DIODE LEGS, SIDE A
xda2 da2 pga vdd vdd sg13_hv_pmos w=2u l=1u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
xsa2 pda sw2 da2 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xda1 da1 pga vdd vdd sg13_hv_pmos w=1u l=1u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
xsa1 pda sw1 da1 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xda0 da0 pga vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsa0 pda sw0 da0 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DIODE LEGS, SIDE B
xdb2 db2 pgb vdd vdd sg13_hv_pmos w=2u l=1u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
xsb2 pdb sw2 db2 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdb1 db1 pgb vdd vdd sg13_hv_pmos w=1u l=1u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
xsb1 pdb sw1 db1 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdb0 db0 pgb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsb0 pdb sw0 db0 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT LEGS, SIDE A
xoa1 oa1 pga vdd vdd sg13_hv_pmos w=3.27u l=1u ng=6 as=0.7848p ad=0.6213p ps=7.24u pd=5.55u ; x1.15 over the fixed 21.4 um
xta1 poa on1 oa1 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoa2 oa2 pga vdd vdd sg13_hv_pmos w=3.75u l=1u ng=7 as=0.7929p ad=0.7929p ps=7.246u pd=7.246u
xta2 poa on2 oa2 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoa3 oa3 pga vdd vdd sg13_hv_pmos w=4.32u l=1u ng=8 as=0.9828p ad=0.8208p ps=9.04u pd=7.36u
xta3 poa on3 oa3 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT LEGS, SIDE B
xob1 ob1 pgb vdd vdd sg13_hv_pmos w=3.27u l=1u ng=6 as=0.7848p ad=0.6213p ps=7.24u pd=5.55u
xtb1 pob on1 ob1 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xob2 ob2 pgb vdd vdd sg13_hv_pmos w=3.75u l=1u ng=7 as=0.7929p ad=0.7929p ps=7.246u pd=7.246u
xtb2 pob on2 ob2 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xob3 ob3 pgb vdd vdd sg13_hv_pmos w=4.32u l=1u ng=8 as=0.9828p ad=0.8208p ps=9.04u pd=7.36u
xtb3 pob on3 ob3 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

cwon1 on1 vss 3f
cwon2 on2 vss 3f
cwon3 on3 vss 3f
.ends trim_bank
