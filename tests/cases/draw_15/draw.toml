# Written by python -m ugmora.draw random --seed 15 --count 10. Each set, inside or outside the limits, and the text its refusal names.

footer-00 = ["inside", ""]
footer-01 = ["inside", ""]
footer-02 = ["inside", ""]
footer-03 = ["inside", ""]
footer-04 = ["inside", ""]
footer-05 = ["inside", ""]
footer-06 = ["inside", ""]
footer-07 = ["inside", ""]
footer-08 = ["inside", ""]
footer-09 = ["inside", ""]
footer-ms-l_um-least-at = ["inside", ""]
footer-ms-l_um-greatest-at = ["inside", ""]
footer-ms-finger_w_um-least-at = ["inside", ""]
footer-ms-finger_w_um-greatest-at = ["inside", ""]
footer-ms1-finger_w_um-sg13_lv_pmos-least-at = ["inside", ""]
footer-ms1-finger_w_um-sg13_lv_pmos-greatest-at = ["inside", ""]
footer-ms1-finger_w_um-sg13_hv_pmos-least-at = ["inside", ""]
footer-ms1-finger_w_um-sg13_hv_pmos-greatest-at = ["inside", ""]
footer-ms1-fingers-sg13_lv_pmos-least-at = ["inside", ""]
footer-ms1-fingers-sg13_lv_pmos-greatest-at = ["inside", ""]
footer-ms1-fingers-sg13_hv_pmos-least-at = ["inside", ""]
footer-ms1-fingers-sg13_hv_pmos-greatest-at = ["inside", ""]
footer-ms1-l_um-sg13_hv_pmos-least-at = ["inside", ""]
footer-ms1-l_um-sg13_hv_pmos-greatest-at = ["inside", ""]
footer-ms1-l_um-sg13_lv_pmos-least-at = ["inside", ""]
footer-ms1-l_um-sg13_lv_pmos-greatest-at = ["inside", ""]
footer-ms2-w_um-least-at = ["inside", ""]
footer-ms2-w_um-greatest-at = ["inside", ""]
footer-ms2-l_um-least-at = ["inside", ""]
footer-ms2-l_um-greatest-at = ["inside", ""]
footer-md-w_um-least-at = ["inside", ""]
footer-md-w_um-greatest-at = ["inside", ""]
footer-md-l_um-least-at = ["inside", ""]
footer-md-l_um-greatest-at = ["inside", ""]
footer-inverter-wp_um-least-at = ["inside", ""]
footer-inverter-wp_um-greatest-at = ["inside", ""]
footer-inverter-lp_um-least-at = ["inside", ""]
footer-inverter-lp_um-greatest-at = ["inside", ""]
footer-ms-fingers-least-at = ["inside", ""]
footer-ms-fingers-greatest-at = ["inside", ""]
footer-ms-l_um-least-a = ["outside", "ms.l_um"]
footer-ms-l_um-least-b = ["outside", "ms.l_um"]
footer-ms-l_um-greatest-a = ["outside", "ms.l_um"]
footer-ms-l_um-greatest-b = ["outside", "ms.l_um"]
footer-ms-finger_w_um-least-a = ["outside", "ms.w_um"]
footer-ms-finger_w_um-least-b = ["outside", "ms.w_um"]
footer-ms-finger_w_um-greatest-a = ["outside", "ms.w_um"]
footer-ms-finger_w_um-greatest-b = ["outside", "ms.w_um"]
footer-ms1-finger_w_um-sg13_lv_pmos-least-a = ["outside", "ms1.w_um"]
footer-ms1-finger_w_um-sg13_lv_pmos-least-b = ["outside", "ms1.w_um"]
footer-ms1-finger_w_um-sg13_lv_pmos-greatest-a = ["outside", "ms1.w_um"]
footer-ms1-finger_w_um-sg13_lv_pmos-greatest-b = ["outside", "ms1.w_um"]
footer-ms1-finger_w_um-sg13_hv_pmos-least-a = ["outside", "ms1.w_um"]
footer-ms1-finger_w_um-sg13_hv_pmos-least-b = ["outside", "ms1.w_um"]
footer-ms1-finger_w_um-sg13_hv_pmos-greatest-a = ["outside", "ms1.w_um"]
footer-ms1-finger_w_um-sg13_hv_pmos-greatest-b = ["outside", "ms1.w_um"]
footer-ms1-fingers-sg13_lv_pmos-least-a = ["outside", "ms1.fingers"]
footer-ms1-fingers-sg13_lv_pmos-least-b = ["outside", "ms1.fingers"]
footer-ms1-fingers-sg13_lv_pmos-greatest-a = ["outside", "ms1.fingers"]
footer-ms1-fingers-sg13_lv_pmos-greatest-b = ["outside", "ms1.fingers"]
footer-ms1-fingers-sg13_hv_pmos-least-a = ["outside", "ms1.fingers"]
footer-ms1-fingers-sg13_hv_pmos-least-b = ["outside", "ms1.fingers"]
footer-ms1-fingers-sg13_hv_pmos-greatest-a = ["outside", "ms1.fingers"]
footer-ms1-fingers-sg13_hv_pmos-greatest-b = ["outside", "ms1.fingers"]
footer-ms1-l_um-sg13_hv_pmos-least-a = ["outside", "ms1.l_um"]
footer-ms1-l_um-sg13_hv_pmos-least-b = ["outside", "ms1.l_um"]
footer-ms1-l_um-sg13_hv_pmos-greatest-a = ["outside", "ms1.l_um"]
footer-ms1-l_um-sg13_hv_pmos-greatest-b = ["outside", "ms1.l_um"]
footer-ms1-l_um-sg13_lv_pmos-least-a = ["outside", "ms1.l_um"]
footer-ms1-l_um-sg13_lv_pmos-least-b = ["outside", "ms1.l_um"]
footer-ms1-l_um-sg13_lv_pmos-greatest-a = ["outside", "ms1.l_um"]
footer-ms1-l_um-sg13_lv_pmos-greatest-b = ["outside", "ms1.l_um"]
footer-ms2-w_um-least-a = ["outside", "ms2.w_um"]
footer-ms2-w_um-least-b = ["outside", "ms2.w_um"]
footer-ms2-w_um-greatest-a = ["outside", "ms2.w_um"]
footer-ms2-w_um-greatest-b = ["outside", "ms2.w_um"]
footer-ms2-l_um-least-a = ["outside", "ms2.l_um"]
footer-ms2-l_um-least-b = ["outside", "ms2.l_um"]
footer-ms2-l_um-greatest-a = ["outside", "ms2.l_um"]
footer-ms2-l_um-greatest-b = ["outside", "ms2.l_um"]
footer-md-w_um-least-a = ["outside", "md.w_um"]
footer-md-w_um-least-b = ["outside", "md.w_um"]
footer-md-w_um-greatest-a = ["outside", "md.w_um"]
footer-md-w_um-greatest-b = ["outside", "md.w_um"]
footer-md-l_um-least-a = ["outside", "md.l_um"]
footer-md-l_um-least-b = ["outside", "md.l_um"]
footer-md-l_um-greatest-a = ["outside", "md.l_um"]
footer-md-l_um-greatest-b = ["outside", "md.l_um"]
footer-inverter-wp_um-least-a = ["outside", "inverter.wp_um"]
footer-inverter-wp_um-least-b = ["outside", "inverter.wp_um"]
footer-inverter-wp_um-greatest-a = ["outside", "inverter.wp_um"]
footer-inverter-wp_um-greatest-b = ["outside", "inverter.wp_um"]
footer-inverter-lp_um-least-a = ["outside", "inverter.lp_um"]
footer-inverter-lp_um-least-b = ["outside", "inverter.lp_um"]
footer-inverter-lp_um-greatest-a = ["outside", "inverter.lp_um"]
footer-inverter-lp_um-greatest-b = ["outside", "inverter.lp_um"]
footer-ms-fingers-least-a = ["outside", "ms.fingers"]
footer-ms-fingers-least-b = ["outside", "ms.fingers"]
footer-ms-fingers-greatest-a = ["outside", "ms.fingers"]
footer-ms-fingers-greatest-b = ["outside", "ms.fingers"]
footer-ms-fingers-multiple-a = ["outside", "ms.fingers"]
footer-ms-fingers-multiple-b = ["outside", "ms.fingers"]
footer-inverter-wn_um-shared-a = ["outside", "same model, width and length"]
footer-inverter-wn_um-shared-b = ["outside", "same model, width and length"]
footer-ms-model-drawn-a = ["outside", "draws ms as sg13_hv_nmos"]
footer-ms-model-drawn-b = ["outside", "draws ms as sg13_hv_nmos"]
footer-ms2-model-drawn-a = ["outside", "draws ms2 as sg13_lv_nmos"]
footer-ms2-model-drawn-b = ["outside", "draws ms2 as sg13_lv_nmos"]
footer-md-model-drawn-a = ["outside", "draws md as sg13_hv_nmos"]
footer-md-model-drawn-b = ["outside", "draws md as sg13_hv_nmos"]
footer-inverter-pmos_model-drawn-a = ["outside", "draws inverter PMOS as sg13_hv_pmos"]
footer-inverter-pmos_model-drawn-b = ["outside", "draws inverter PMOS as sg13_hv_pmos"]
latch-00 = ["inside", ""]
latch-01 = ["inside", ""]
latch-02 = ["inside", ""]
latch-03 = ["inside", ""]
latch-04 = ["inside", ""]
latch-05 = ["inside", ""]
latch-06 = ["inside", ""]
latch-07 = ["inside", ""]
latch-08 = ["inside", ""]
latch-09 = ["inside", ""]
latch-wn_um-least-at = ["inside", ""]
latch-wn_um-greatest-at = ["inside", ""]
latch-wp_um-least-at = ["inside", ""]
latch-wp_um-greatest-at = ["inside", ""]
latch-l_um-least-at = ["inside", ""]
latch-l_um-greatest-at = ["inside", ""]
latch-keeper-stack-least-at = ["inside", ""]
latch-keeper-stack-greatest-at = ["inside", ""]
latch-wp_um-joint-at = ["inside", ""]
latch-wn_um-least-a = ["outside", "output.wn_um"]
latch-wn_um-least-b = ["outside", "output.wn_um"]
latch-wn_um-greatest-a = ["outside", "output.wn_um"]
latch-wn_um-greatest-b = ["outside", "output.wn_um"]
latch-wp_um-least-a = ["outside", "output.wp_um"]
latch-wp_um-least-b = ["outside", "output.wp_um"]
latch-wp_um-greatest-a = ["outside", "output.wp_um"]
latch-wp_um-greatest-b = ["outside", "output.wp_um"]
latch-l_um-least-a = ["outside", "output.ln_um"]
latch-l_um-least-b = ["outside", "output.ln_um"]
latch-l_um-greatest-a = ["outside", "output.ln_um"]
latch-l_um-greatest-b = ["outside", "output.ln_um"]
latch-keeper-stack-least-a = ["outside", "keeper.stack"]
latch-keeper-stack-least-b = ["outside", "keeper.stack"]
latch-keeper-stack-greatest-a = ["outside", "keeper.stack"]
latch-keeper-stack-greatest-b = ["outside", "keeper.stack"]
latch-wp_um-joint-a = ["outside", "no room for two rows of gate contacts"]
latch-wp_um-joint-b = ["outside", "no room for two rows of gate contacts"]
latch-lp_um-equal-a = ["outside", "need the same L"]
latch-lp_um-equal-b = ["outside", "need the same L"]
latch-nmos_model-drawn-a = ["outside", "cell has no thick oxide"]
latch-nmos_model-drawn-b = ["outside", "cell has no thick oxide"]
latch-pmos_model-drawn-a = ["outside", "cell has no thick oxide"]
latch-pmos_model-drawn-b = ["outside", "cell has no thick oxide"]
