# quad

namespace eval naptile::quad {}
