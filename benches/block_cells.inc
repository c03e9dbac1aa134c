* the cells from their schematics
.include ../cells/tonebit.sp
