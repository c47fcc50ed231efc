{% macro start(index, candidate) %}
echo aucell candidate={{ index }}
{% if index %}
{% for key, value in candidate.items() %}
alterparam {{ key }}={{ value }}
{% endfor %}
reset
{% endif %}
{% endmacro %}

{# Vectors belong to the plot that made them, so figures are kept as variables until the report. #}
{% macro keep(names) %}
{% for name in names %}
set {{ name }} = $&{{ name }}
{% endfor %}
{% endmacro %}

{% macro report(index, names, fixed={}) %}
echo "aucell candidate={{ index }}{% for key, value in fixed.items() %} {{ key }}={{ value }}{% endfor %}{% for name in names %} {{ name }}=${{ name }}{% endfor %}"
{% endmacro %}
