# Buffer input pair with its wells on the tail

With the wells of the pfet_01v8_lvt input pair tied to the tail node, the buffer's DC tracking error at 0.30 V input reached 126 mV at ff (1.98 V, 85 C), against about 3 mV with the wells on VDD. At ff the pair's V_SG is so low that its source sits only about 0.25 V above the input, while the first-stage NMOS load holds the drains near 0.45 V, so the pair left saturation. The wells now sit at VDD. The body effect then raises V_SG by the most at low input, where the drains need the room, and by little at 0.85 V, where the tail needs it at ss.
