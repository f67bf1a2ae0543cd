* sensor coil: induced current across L, C and loss, Q 20 at 5 MHz, centre-tapped
* to the bench VCM. i0 holds the tank's circulating current in the operating
* point and steps out at t = 0, so the tank starts in its steady state.
* coil_drive_f moves the induced current off the tank's frequency. Its amplitude
* and phase are then set so that the voltage across the tank still starts at zero
* and peaks at vin_pk, with no start-up transient of the detuned tank.
.param coil_l=2u coil_q=20 coil_f=5e6 vin_pk=0.4 coil_drive_f={coil_f}
.param coil_c={1/(4*3.14159265359**2*coil_f**2*coil_l)}
.param coil_rp={2*3.14159265359*coil_f*coil_l*coil_q}
.param coil_detune={coil_q*(coil_drive_f/coil_f-coil_f/coil_drive_f)}
.param coil_i={vin_pk/coil_rp*sqrt(1+coil_detune**2)}
.param coil_i0={-coil_q*(vin_pk/coil_rp)*(coil_f/coil_drive_f)}
.param coil_phase={atan(coil_detune)*180/3.14159265359}
.subckt coil CP CN CT
l1 CP CT {coil_l/2}
l2 CT CN {coil_l/2}
c1 CP CN {coil_c}
r1 CP CN {coil_rp}
i1 CN CP sin(0 {coil_i} {coil_drive_f} 0 0 {coil_phase})
i0 CN CP pwl(0 {coil_i0} 10p 0)
.ends coil
