# pi_late and pi_dfe are copies of the drawn pi_early core under their own names
PI_COPIES := circuits/pi_late.sp circuits/pi_dfe.sp

.PHONY: pi
pi: $(PI_COPIES)

$(PI_COPIES): circuits/pi_%.sp: circuits/pi_early.sp mk/pi.mk
	{ echo '* generated from pi_early.sp by mk/pi.mk, do not edit'; \
	  sed 's/\<pi_early\>/pi_$*/g' $<; } > $@
