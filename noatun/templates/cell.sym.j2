{# ============================================================================== #}
{# cell.sym.j2  xschem symbol of one cell #}
{# ============================================================================== #}
v {xschem version=3.4.7 file_version=1.2
* {{ note }}
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 {{ box.left }} {{ box.top }} {{ box.right }} {{ box.top }} {{ box.right }} {{ box.bottom }} {{ box.left }} {{ box.bottom }} {{ box.left }} {{ box.top }} {}
T {@symname} {{ box.left }} {{ box.bottom + 5 }} 0 0 0.3 0.3 {}
T {@name} {{ box.left }} {{ box.top - 25 }} 0 0 0.2 0.2 {}
{% for pin in pins %}
B 5 {{ pin.x - 2.5 }} {{ pin.y - 2.5 }} {{ pin.x + 2.5 }} {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
L 4 {{ pin.x }} {{ pin.y }} {{ pin.edge }} {{ pin.y }} {}
T {{ pin.name | braced }} {{ pin.text }} {{ pin.y - 4 }} 0 {{ pin.flip }} 0.2 0.2 {}
{% endfor %}
