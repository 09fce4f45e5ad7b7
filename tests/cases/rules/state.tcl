# state case in the form that the sizer writes

set target_delay_ns 8
set dt_s 1.5e-09
set wiring {Q 1.7e-14 QB 1.9e-14}
set wiring_source {build/signoff/komdelay/netlists/komdelay_8n.spice}
set extracted_offset_ns 1.25

set figures {vtn 0.66 vtp 0.97 kappa 3.6e-4 c1 8.7e-14 c2 6.7e-14 cs_step 0.13}

set iref_ua 20.4
