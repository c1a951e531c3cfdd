* cadrung grounds tied to board ground

Vavss AVSS 0 0
Vdvss DVSS 0 0
