// livote cell generator

pub mod cell;
pub mod gds;
pub mod geom;
pub mod lef;
pub mod router;
pub mod sticks;
pub mod tech;
pub mod template;
