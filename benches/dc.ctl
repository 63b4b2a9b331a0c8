* ==============================================================================
* dc.ctl    Operating points at each TAC code
* ==============================================================================
.control
set num_threads=1
set filetype=ascii
op
write dc.raw

if tac_codes
  alter etac_code0 gain=0
  alter etac_code1 gain=0
  op
  write dc_code0.raw

  alter etac_code0 gain=1
  op
  write dc_code1.raw

  alter etac_code0 gain=0
  alter etac_code1 gain=1
  op
  write dc_code2.raw
end
.endc
