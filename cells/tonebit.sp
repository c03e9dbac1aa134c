* tonebit
.include ota.sp
.include gmc.sp
.include integrator1.sp
.include integrator2.sp
.include bias.sp
