# state case that stops half way

set target_delay_ns 8
set dt_s 1.5e-09
error "the state file stops here"
set wiring {Q 1.7e-14 QB 1.7e-14}
