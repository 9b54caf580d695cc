# res

namespace eval naptile::res {}
