* ferla_core, extracted by the project (test stand-in, no devices)
