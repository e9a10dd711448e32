.subckt mim_x1 top bot
xc0 top bot cap_cmim w=9u l=9u  ; unit plate, 123 fF
.ends mim_x1

.subckt mim_x2 top bot
xa top bot mim_x1
xb top bot mim_x1
.ends mim_x2

.subckt mim_x4 top bot
xa top bot mim_x2
xb top bot mim_x2
.ends mim_x4

.subckt mim_x8 top bot
xa top bot mim_x4
xb top bot mim_x4
.ends mim_x8

.subckt mim_x16 top bot
xa top bot mim_x8
xb top bot mim_x8
.ends mim_x16

.subckt mim_x32 top bot
xa top bot mim_x16
xb top bot mim_x16
.ends mim_x32
