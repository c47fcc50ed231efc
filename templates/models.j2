{% if batch %}
{% if models | length == 1 %}
* models of {{ corner }} from the kit's own library call
{% else %}
* models of {{ corner }} from its section's cards, read once for every candidate
{% endif %}
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temperature }}

{% if candidates | length > 1 %}
* sizing of candidate 0; alterparam sets the others
{% else %}
* sizing of the candidate
{% endif %}
{% for key, value in candidates[0].items() %}
.param {{ key }}={{ value }}
{% endfor %}

{{ schematics -}}
{% else %}
{% for cell in cells %}
.include ../cells/{{ cell }}.spice
{% endfor %}
{% endif %}
