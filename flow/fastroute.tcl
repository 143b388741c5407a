# Every pin's via and stub lands on Metal2, which the global router does not count, so it keeps
# 70 % of Metal2's tracks free and sends vertical runs to Metal4; Metal3 keeps half free and
# passes horizontal runs to Metal5. With 0.3 on every layer, Metal2 carried 52 % of the global
# routes, Metal4 4 %, and detailed routing began with 1,204 Metal2 shorts (doc/failures.md).
set_global_routing_layer_adjustment Metal2 0.7
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4-Metal5 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
