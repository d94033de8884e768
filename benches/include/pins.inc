* Bias pins as every bench drives them

* VMID 0.35 V, 10 ohm and 1 uF at the pin
VMIDS vmid_s 0 0.35
RMID vmid_s vmid_pin 10
CMID vmid_pin 0 1u

* trigger level 0.6 mV at IN, 1.5 mV at the LNA output
VTHS vth_s vmid_s 1.5m
RTH vth_s vth_pin 1k
CTH vth_pin 0 10n

* IREF 10 uA into the pin, 1 Mohm source
IREF 0 iref_pin 10u
RIREF iref_pin 0 1meg
