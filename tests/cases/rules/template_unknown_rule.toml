# poly.8 is not in the synthetic rule table

[device]
length = "{poly.1a}"
spacing = "{poly.2} / 2"
end_cap = "{poly.8}"
