# Scratch decks need signoff's ngspice settings

A DCO deck run by hand in a scratch folder gave 3183 MHz at band 10, fine 20, and the same deck under `signoff sim` gave 3197 MHz. signoff points `SPICE_USERINIT_DIR` at a `.spiceinit` that sets, among others, `ngbehavior=hsa`, and the sky130 models then read differently. Every exploration deck that is to be compared with a bench must run with the same `.spiceinit`, for example by setting `SPICE_USERINIT_DIR` to a copy of `build/signoff/<run>/spice`.
