nilstar unit output impedance at {{ corner }}
* {{ header }}
.lib {{ library }} {{ process }}
.option temp={{ temp }}
{{ options }}
{%- for view in views %}
{{ view.text }}
{%- endfor %}
* supply and bias
VDD avdd 0 {{ vdd }}
VBP vbp 0 {{ vbp }}
VBC vbc 0 {{ vbc }}
* step
VSTEP step 0 dc 0 ac 1
{%- for point in points %}
* units at {{ point.voltage }} V
{%- for view in views %}
VO{{ view.name }}{{ point.index }} o{{ view.name }}{{ point.index }} step {{ point.voltage }}
X{{ view.name }}{{ point.index }} avdd vbp vbc o{{ view.name }}{{ point.index }} {{ view.cell }}
{%- endfor %}
{%- endfor %}
.save {{ vectors | join(" ") }}
.control
set num_threads=1
set numdgt=15
dc VSTEP {{ step_start }} {{ step }} {{ step }}
wrdata dc.txt {{ vectors | join(" ") }}
ac dec 1 {{ low_frequency }} {{ frequency }}
wrdata ac.txt real(frequency) {{ magnitudes | join(" ") }}
.endc
.end
