# Contacts pulled together by the 5 nm grid

Rows of mcon were centred on their strip and each position was rounded to the 5 nm grid by itself, so two neighbours could end 0.185 µm apart against the 0.19 µm that mcon.2 asks (drc check of the core, layout, on the 2 µm PMOS). The first cut of a row is now rounded and the rest follow at the exact pitch.
