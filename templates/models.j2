{% if batch %}
* models of {{ corner }}, loaded once for every candidate
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temperature }}

* sizing of candidate 0; alterparam sets the others
{% for key, value in candidates[0].items() %}
.param {{ key }}={{ value }}
{% endfor %}

{{ schematics }}
{% else %}
{% for cell in cells %}
.include ../cells/{{ cell }}.spice
{% endfor %}
{% endif %}
