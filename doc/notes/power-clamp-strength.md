# Output clamps too weak against the controller drive

With 1 um clamp NMOS devices and the controller outputs held high through their 3 kohm resistors, the `power` bench showed the clamped pins at 320 mV during reset at tt. That half-opened the array driver gates loading the pins and drew 0.34 uA of sleep current. The clamps are now 3 um wide, which holds the pins at 84 mV (104 mV at fast_hot) and brings the sleep current at tt back to 2 nA.
