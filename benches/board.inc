* bench board around the channel: supply, references and the ADC model
.include ../spice/stage1.spice
.include ../spice/stage2.spice
.include ../spice/ctrl.spice
.include ../spice/ikabb.spice

* mixer common mode and ADC common mode, each through 100 ohm
vvcm vcm_source 0 1.0
rvcm vcm_source vcm 100
vvocm vocm_source 0 {vdd/2}
rvocm vocm_source vocm 100

* bias reference
iiref vdd iref 10u
ciref iref 0 1p

* mixer-like source: 1 kohm with 1 pF at the pin
rsource source in 1k
cpin in 0 1p

* ADC input model
radc out adc 200
cadc adc 0 1p
